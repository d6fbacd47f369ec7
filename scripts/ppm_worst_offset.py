#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PHASES = (0, 90, 180, 270)
DETECTION_MV = 3  # the specification's least rise over an empty slot
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run(command, cwd):
    print("+", " ".join(command), flush=True)
    subprocess.run(command, cwd=cwd, check=True)


def ppm_with_seed(config, corner, seed):
    """ppm at one corner, nominal and with one mismatch seed at four IF phases."""

    # NOMINAL PPM DECK
    ppm_out = ROOT / f"build/ppm_worst_offset/ppm_{corner}"
    run(["signoff", "sim", config, "ppm", "--corner", corner, "--out", str(ppm_out)], ROOT)
    nominal_dir = ppm_out / f"spec/ppm/{corner}"
    nominal = figures((nominal_dir / "post.log").read_text())

    # SAME DECK WITH THE SEED, AT FOUR IF PHASES
    # The corner's libraries give way to their mismatch versions, and the seed is the offset
    # sample's. The IF term that the offset leaves moves the held value with the phase of the pulse.
    deck = (nominal_dir / "run.sp").read_text()
    deck, count = re.subn(r"^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$", r"\1_mismatch", deck,
                          flags=re.M)
    if count != 5:
        sys.exit(f"{count} corner libraries found in the ppm deck at {corner}, 5 expected")
    deck, count = re.subn(r"\.option seed=\d+", f".option seed={seed}", deck)
    if count != 1:
        sys.exit("seed option not found in the ppm deck")
    post = (nominal_dir / "post.log.cmd").read_text().split("-c ", 1)[1].strip().strip("'")
    runs = {}
    for phase in PHASES:
        work = ROOT / f"build/ppm_worst_offset/{corner}_phase_{phase}"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        shutil.copy(ppm_out / "spice/.spiceinit", work / ".spiceinit")
        shutil.copy(nominal_dir / "cells.spice", work / "cells.spice")
        (work / "sequencer.vvp").symlink_to(ROOT / "build/syn/sequencer.vvp")
        phased, count = re.subn(r"if_phase=0\b", f"if_phase={phase}", deck)
        if count != 1:
            sys.exit("if_phase parameter not found in the ppm deck")
        (work / "run.sp").write_text(phased)
        log = open(work / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs[phase] = (work, process, log)
    results = {}
    for phase, (work, process, log) in runs.items():
        status = process.wait()
        log.close()
        if status != 0:
            sys.exit(f"ngspice failed at {corner}, phase {phase}, see {work / 'run.log'}")
        result = subprocess.run(post, cwd=ROOT, shell=True, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(work)})
        if result.returncode != 0:
            sys.exit(f"ppm measurement failed at {corner}, phase {phase}: {result.stderr}")
        results[phase] = figures(result.stdout)
    return nominal, results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot", type=lambda text: text.split(","))
    args = parser.parse_args()

    # OFFSET SAMPLES
    offset_out = ROOT / "build/ppm_worst_offset/offset"
    run(["signoff", "sim", args.config, "offset", "--corner", "tt", "--out", str(offset_out)], ROOT)
    samples = {}
    for post in sorted(offset_out.glob("spec/offset/tt_sample_*/post.log")):
        seed = int(post.parent.name.rsplit("_", 1)[1])
        values = figures(post.read_text())
        if "offset_mv" not in values:
            sys.exit(f"no offset figure in {post}")
        samples[seed] = values["offset_mv"]
    if not samples:
        sys.exit("the offset run gave no samples")
    seed = max(samples, key=lambda key: abs(samples[key]))

    # The corners run side by side, each with its four phases in parallel
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        futures = {corner: pool.submit(ppm_with_seed, args.config, corner, seed) for corner in args.corners}
        results = {corner: futures[corner].result() for corner in args.corners}

    # RECORD
    names = ("delta_26_mv", "delta_74_mv", "errors")
    lines = [
        "Written by make ppm-worst-offset (scripts/ppm_worst_offset.py).",
        f"ppm with the mismatch of seed {seed}, run on {datetime.date.today()}",
        f"offset of that seed at tt: {samples[seed]:.3f} mV (largest of {len(samples)} samples)",
        "corner      run            " + "".join(f"{name:>13s}" for name in names),
    ]
    lowest = {}
    errors = 0
    for corner, (nominal, phased) in results.items():
        lines.append(f"{corner:11s} nominal        " + "".join(f"{nominal[name]:13.3f}" for name in names))
        for phase in PHASES:
            lines.append(f"{corner:11s} seed, {phase:3d} deg  "
                         + "".join(f"{phased[phase][name]:13.3f}" for name in names))
        lowest[corner] = min(min(phased[phase]["delta_26_mv"], phased[phase]["delta_74_mv"]) for phase in PHASES)
        errors += sum(phased[phase]["errors"] for phase in PHASES)
    for corner, rise in lowest.items():
        lines.append(f"lowest rise with the worst seed at {corner}: {rise:.3f} mV")
    text = "\n".join(lines) + "\n"
    print(text)
    record = ROOT / args.record
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text)
    if min(lowest.values()) < DETECTION_MV or errors:
        sys.exit(f"detection missed: lowest rise {min(lowest.values()):.3f} mV, {errors:.0f} errors")


if __name__ == "__main__":
    main()
