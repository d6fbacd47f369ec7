#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with status {result.returncode}, see {log}")
    return Path(log).read_text()


def find_number(pattern, text, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one match of '{pattern}' in {source}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"'{found[0]}' in {source} is not a finite number")
    return value


def corner_slack(text, source):
    setup = find_number(r"^worst slack max (\S+)$", text, source)
    hold = find_number(r"^worst slack min (\S+)$", text, source)
    return min(setup, hold)


def count_drc(report):
    if not Path(report).is_file():
        raise FlowError(f"no detailed route DRC report at {report}")
    return len(re.findall(r"^violation type:", Path(report).read_text(), re.MULTILINE))


def orfs_variables(make, names, work):
    text = run(make + [f"print-{name}" for name in names], work / "orfs_variables.log", cwd=work)
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"ORFS did not give {', '.join(missing)}")
    return values


def main():
    parser = argparse.ArgumentParser(description="the sequencer through ORFS, then slack and violations")
    parser.add_argument("--work", default="build/flow", help="folder for ORFS and the reports")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to an ORFS flow folder")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}"]
    folders = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"]
    orfs = orfs_variables(make, folders + ["SEQUENCER_SDC", "NUM_CORES", "SLOW_LIB_FILES", "FAST_LIB_FILES"], work)

    # ORFS TO THE FILLED, ROUTED DESIGN
    # Every run starts from synthesis, because ORFS does not see every change of this folder's files.
    for folder in folders:
        shutil.rmtree(orfs[folder], ignore_errors=True)
    run(make + ["finish"], work / "orfs.log", cwd=work)
    env = dict(os.environ, **{name: orfs[name] for name in ("RESULTS_DIR", "REPORTS_DIR", "SEQUENCER_SDC")})
    openroad = ["openroad", "-no_init", "-threads", orfs["NUM_CORES"], "-exit"]

    # TIMING, ONE CORNER AT A TIME
    slack = {}
    for corner in CORNERS:
        libraries = orfs[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one Liberty file at the {corner} corner, got {libraries}")
        log = work / f"timing_{corner}.log"
        text = run(openroad + [str(FLOW_DIR / "timing.tcl")], log, env=dict(env, TIMING_LIB=libraries[0]))
        slack[corner] = corner_slack(text, log)

    # ROUTING AND DRC
    drc = count_drc(Path(orfs["REPORTS_DIR"], "5_route_drc.rpt"))
    log = work / "layout_checks.log"
    text = run(openroad + [str(FLOW_DIR / "layout_checks.tcl")], log, env=env)
    antenna = find_number(r"\[INFO ANT-0002\] Found (\d+) net violations", text, log)
    unrouted = find_number(r"^unrouted nets (\d+)$", text, log)

    print(f"violations = {drc + int(antenna) + int(unrouted)}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
