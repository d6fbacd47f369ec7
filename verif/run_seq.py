#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = [("sequencer_tb", "failures"), ("sequencer_reset_tb", "unknowns")]


def icarus_cells(kit_models, out_dir):
    # Icarus stops with "sorry" at the kit's ifnone edge paths. It ignores specify paths
    # without -gspecify and every one of them is (0.0,0.0), so a copy without them simulates the same.
    source = kit_models / "sg13g2_stdcell.v"
    text = source.read_text()
    text, count = re.subn(r"\n[ \t]*ifnone\s*\n[^\n;]*;", "", text)
    path = out_dir / "sg13g2_stdcell_icarus.v"
    path.write_text(f"// Written by verif/run_seq.py from {source}, {count} ifnone paths left out\n{text}")
    return path


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def bench_figure(bench, figure, view, sources, out_dir):
    name = f"{bench}_{view}"
    program = out_dir / f"{name}.vvp"

    compiled = run(["iverilog", "-g2012", "-o", str(program), f"verif/{bench}.sv", *map(str, sources)],
                   out_dir / f"{name}_compile.log")
    if compiled.returncode != 0:
        print(f"run_seq: error: {bench} did not compile on the {view} view", file=sys.stderr)
        print(compiled.stderr, file=sys.stderr)
        return None

    simulated = run(["vvp", "-n", str(program)], out_dir / f"{name}.log")
    if simulated.returncode != 0:
        print(f"run_seq: error: {bench} stopped on the {view} view (exit {simulated.returncode})", file=sys.stderr)
        print(simulated.stdout[-2000:] + simulated.stderr, file=sys.stderr)
        return None

    lines = re.findall(rf"^{figure} = (\d+)$", simulated.stdout, re.MULTILINE)
    if len(lines) != 1:
        print(f"run_seq: error: {bench} printed {len(lines)} '{figure} = N' lines on the {view} view",
              file=sys.stderr)
        return None

    for line in simulated.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{view}: {line}")
    return int(lines[0])


def main():
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus, RTL and gates")
    parser.add_argument("--out", default="build/seq", help="folder for the compiled benches and their logs")
    parser.add_argument("--netlist", default="build/syn/sequencer.v", help="synthesised gate netlist")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()

    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = (ROOT / args.netlist).resolve()
    kit_models = Path(args.pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    for path in (netlist, kit_models / "sg13g2_stdcell.v", kit_models / "sg13g2_udp.v"):
        if not path.is_file():
            sys.exit(f"run_seq: error: {path} is missing (make build writes the netlist)")

    views = {
        "rtl": [ROOT / "rtl/sequencer.sv"],
        "gates": [netlist, icarus_cells(kit_models, out_dir), kit_models / "sg13g2_udp.v"],
    }

    # BENCHES
    totals = {}
    complete = True
    for bench, figure in BENCHES:
        for view, sources in views.items():
            value = bench_figure(bench, figure, view, sources, out_dir)
            if value is None:
                complete = False
                continue
            print(f"{figure}_{view} = {value}")
            totals[figure] = totals.get(figure, 0) + value

    # FIGURES
    if not complete:
        sys.exit("run_seq: error: a bench did not run to its figure, so no total is printed")
    for _, figure in BENCHES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
