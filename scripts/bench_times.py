"""Run time of each bench of a signoff run, from the times its run folders were written.

Each ngspice run is one thread, so the time from a run's command file to the last file it wrote is
taken as that run's CPU time. The bench's wall time is from its first run's start to its last
run's end, with its runs spread over the cores.
"""
import argparse
import sys
from pathlib import Path


def run_span(folder):
    commands = list(folder.glob("*.cmd"))
    if not commands:
        return None
    start = min(path.stat().st_mtime for path in commands)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return start, end


def bench_times(spec):
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = [span for folder in [bench, *bench.rglob("*")] if folder.is_dir()
                 for span in [run_span(folder)] if span]
        if not spans:
            raise SystemExit(f"bench_times: no run folders under {bench}")
        cpu = sum(end - start for start, end in spans)
        wall = max(end for _, end in spans) - min(start for start, _ in spans)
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
