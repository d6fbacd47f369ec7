#!/usr/bin/env python3
import argparse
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--record", required=True)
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

    # NOMINAL PPM DECK
    ppm_out = ROOT / "build/ppm_worst_offset/ppm"
    run(["signoff", "sim", args.config, "ppm", "--corner", "tt", "--out", str(ppm_out)], ROOT)
    nominal_dir = ppm_out / "spec/ppm/tt"
    nominal = figures((nominal_dir / "post.log").read_text())

    # SAME DECK WITH THE WORST SEED, AT FOUR IF PHASES
    # The header gets the kit's mismatch libraries and the seed, as the offset samples had them.
    # The IF term that the offset leaves moves the held value with the phase of the pulse.
    deck = (nominal_dir / "run.sp").read_text()
    for library in ("mos_tt", "res_typ", "cap_typ", "hbt_typ"):
        deck, count = re.subn(rf" {library}$", f" {library}_mismatch", deck, flags=re.M)
        if count == 0:
            sys.exit(f"library {library} not found in the ppm deck")
    deck, count = re.subn(r"\.option seed=\d+", f".option seed={seed}", deck)
    if count != 1:
        sys.exit("seed option not found in the ppm deck")
    post = (nominal_dir / "post.log.cmd").read_text().split("-c ", 1)[1].strip().strip("'")
    runs = {}
    for phase in PHASES:
        work = ROOT / f"build/ppm_worst_offset/phase_{phase}"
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
            sys.exit(f"ngspice failed at phase {phase}, see {work / 'run.log'}")
        result = subprocess.run(post, cwd=ROOT, shell=True, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(work)})
        if result.returncode != 0:
            sys.exit(f"ppm measurement failed at phase {phase}: {result.stderr}")
        results[phase] = figures(result.stdout)

    # RECORD
    names = ("delta_26_mv", "delta_74_mv", "errors")
    lines = [
        "Written by make ppm-worst-offset (scripts/ppm_worst_offset.py).",
        f"ppm at tt with the mismatch of seed {seed}, run on {datetime.date.today()}",
        f"offset of that seed: {samples[seed]:.3f} mV (largest of {len(samples)} samples)",
        "run            " + "".join(f"{name:>13s}" for name in names),
        "nominal        " + "".join(f"{nominal[name]:13.3f}" for name in names),
    ]
    for phase in PHASES:
        lines.append(f"seed, {phase:3d} deg  " + "".join(f"{results[phase][name]:13.3f}" for name in names))
    lowest = min(min(results[phase]["delta_26_mv"], results[phase]["delta_74_mv"]) for phase in PHASES)
    lines.append(f"lowest rise with the worst seed: {lowest:.3f} mV")
    text = "\n".join(lines) + "\n"
    print(text)
    record = ROOT / args.record
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text)
    errors = sum(results[phase]["errors"] for phase in PHASES)
    if lowest < DETECTION_MV or errors:
        sys.exit(f"detection missed: lowest rise {lowest:.3f} mV, {errors:.0f} errors")


if __name__ == "__main__":
    main()
