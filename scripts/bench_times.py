"""Run time of each bench of a signoff run, from the times its run folders were written.

Each ngspice run is one thread, so the time from a run's command file to the last file it wrote is
taken as that run's CPU time. A command that runs its simulations side by side prints its own CPU
time as a line "cpu_s = <seconds>" in its log (the command file's name without .cmd), and that
figure replaces the span. The bench's wall time is from its first run's start to its last run's
end, with its runs spread over the cores.
"""
import argparse
import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=(.*)$", re.MULTILINE)


def logged_cpu(command):
    log = command.with_suffix("")
    if not log.is_file():
        return None
    values = CPU_LINE.findall(log.read_text(errors="replace"))
    if not values:
        return None
    if len(values) > 1:
        raise SystemExit(f"bench_times: {log} has {len(values)} cpu_s lines")
    try:
        cpu = float(values[0])
    except ValueError:
        cpu = math.nan
    if not math.isfinite(cpu) or cpu < 0:
        raise SystemExit(f"bench_times: cpu_s in {log} is not a time: {values[0].strip()!r}")
    return cpu


def run_span(folder):
    """Start, end and CPU seconds of the run in folder, or None for a folder without a command file."""
    commands = list(folder.glob("*.cmd"))
    if not commands:
        return None
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    logged = [cpu for cpu in map(logged_cpu, commands) if cpu is not None]
    return start, end, sum(logged) if logged else end - start


def bench_times(spec):
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [span for folder in [bench, *bench.rglob("*")] if folder.is_dir()
                 for span in [run_span(folder)] if span]
        if not spans:
            raise SystemExit(f"bench_times: no run folders under {bench}")
        cpu = sum(cpu for _, _, cpu in spans)
        wall = max(end for _, end, _ in spans) - min(start for start, _, _ in spans)
        benches[bench.name] = (len(spans), cpu, wall)
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run, such as build/signoff/ifchain/spec")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"bench_times: no folder {args.spec}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'runs':>5} {'cpu_s':>8} {'wall_s':>8}")
    for name, (runs, cpu, wall) in bench_times(args.spec).items():
        print(f"{name:<12} {runs:>5} {cpu:>8.0f} {wall:>8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
