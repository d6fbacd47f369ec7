import argparse
import math
import os
import sys
from pathlib import Path

from .files import MeasureError, read_noise_totals, read_values, read_wrdata
from .measure import (Burst, band_min_db, empty_level, noise_average, noise_shares, ppm_decode, slot_holds,
                      startup_time, window_mean, worst)

MISSED_STARTUP_NS = 100  # figure reported when the envelope or common mode misses the window


# ARGUMENT TYPES

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def _numbers(text):
    return [_number(part) for part in text.split(",")]


def _symbols(text):
    if any(part not in ("0", "1") for part in text.split(",")):
        raise argparse.ArgumentTypeError(f"symbols must be a comma list of 0 and 1, got {text!r}")
    return [int(part) for part in text.split(",")]


def _whole_numbers(text):
    numbers = text.split(",")
    if not all(number.isdigit() for number in numbers) or len(set(numbers)) != len(numbers):
        raise argparse.ArgumentTypeError(f"expected a comma list of different whole numbers, got {text!r}")
    return numbers


def _slots(text):
    return [int(number) for number in _whole_numbers(text)]


def _names(text):
    names = text.split(",")
    if not all(name.strip() for name in names):
        raise argparse.ArgumentTypeError(f"empty name in {text!r}")
    return [name.strip() for name in names]


# SUBCOMMANDS

def _directory(args):
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no data directory, give --dir or set SIGNOFF_DIR")
    return Path(directory)


def _read(args, file, *vectors):
    return read_wrdata(_directory(args) / file, vectors)


def run_ac(args):
    data = _read(args, args.file, "frequency", args.vector)
    return [("gain_min_db", band_min_db(data["frequency"], data[args.vector]))]


def run_noise(args):
    data = _read(args, args.file, "frequency", args.vector)
    figures = [("vn_in_nv", noise_average(data["frequency"], data[args.vector]) * 1e9)]
    if args.shares:
        shares = noise_shares(*read_noise_totals(_directory(args) / args.shares))
        figures += [(f"share_{group.removeprefix('x')}_pct", share * 100)
                    for group, share in sorted(shares.items())]
    return figures


def run_startup(args):
    directory = _directory(args)
    timing = read_values(directory / args.timing, ("release", "lead"))

    def burst(strip, mhz, start):
        def run(name, *vectors):
            data = read_wrdata(directory / f"{strip}_{name}.dat", ("time", *vectors))
            return [data[vector] for vector in ("time", *vectors)]

        time, sine, cm = run(f"{mhz}_sine", args.vector, args.cm_vector)
        return Burst(sine=(time, sine), cosine=tuple(run(f"{mhz}_cosine", args.vector)),
                     none=tuple(run("none", args.vector)), cm=(time, cm), start=start)

    figures = []
    for mhz in args.mhz:
        woken = burst("woken", mhz, args.enable + timing["release"])
        awake = burst("awake", mhz, timing["lead"])
        startup = startup_time(woken, awake, args.enable, t_end=args.end)
        figures.append((f"{args.name}_{mhz}_ns", MISSED_STARTUP_NS if startup is None else startup * 1e9))
    return figures + [(f"{args.name}_ns", worst([value for _, value in figures], "max"))]


def run_offset(args):
    data = _read(args, args.file, "time", args.vector)
    return [("offset_mv", window_mean(data["time"], data[args.vector], args.start, args.stop) * 1e3)]


def run_ppm(args):
    if len(args.names) != len(args.symbols):
        raise MeasureError(f"{len(args.names)} names for {len(args.symbols)} symbols")
    if args.holds is not None:
        data = _read(args, args.file, "time", args.vector)
        holds = args.holds
    else:
        if args.first_enable is None:
            raise MeasureError("--slots needs --first-enable")
        data = _read(args, args.file, "time", args.vector, args.enable_vector)
        holds = slot_holds(data["time"], data[args.enable_vector], args.slots, args.hold,
                           args.first_enable, args.period, args.tolerance)
    deltas, errors = ppm_decode(data["time"], data[args.vector], holds, args.symbols)
    empty = empty_level(data["time"], data[args.vector], holds, args.symbols)
    return ([(name, delta * 1e3) for name, delta in zip(args.names, deltas)]
            + [("errors", errors), ("empty_mv", empty * 1e3)])


def run_current(args):
    data = _read(args, args.file, "time", args.vector)
    return [("idd_ua", window_mean(data["time"], data[args.vector], args.start, args.stop) * 1e6)]


# PARSER

def _parser():
    parser = argparse.ArgumentParser(prog="ifmeas", description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, run, vector):
        sub = commands.add_parser(name)
        sub.add_argument("--dir", help="data folder, default $SIGNOFF_DIR")
        sub.add_argument("--vector", default=vector)
        sub.set_defaults(run=run)
        return sub

    def window(sub):
        sub.add_argument("--from", dest="start", type=_number, required=True, help="s")
        sub.add_argument("--to", dest="stop", type=_number, required=True, help="s")

    command("ac", run_ac, "gain_db").add_argument("--file", default="ac.dat")
    noise = command("noise", run_noise, "vn")
    noise.add_argument("--file", default="noise.dat")
    noise.add_argument("--shares", help="ngspice print of the noise2 plot, for each stage's share")

    startup = command("startup", run_startup, "vdiff")
    startup.add_argument("--timing", default="timing.txt",
                         help="release after enable and lead of the awake burst")
    startup.add_argument("--mhz", type=_whole_numbers, default=["26", "50", "74"],
                         help="tones, as named in woken_MHZ_sine.dat and the other files")
    startup.add_argument("--cm-vector", default="vcm")
    startup.add_argument("--enable", type=_number, required=True, help="s")
    startup.add_argument("--end", type=_number, required=True, help="s")
    startup.add_argument("--name", default="startup", help="figures NAME_MHZ_ns and the worst, NAME_ns")

    offset = command("offset", run_offset, "vdiff")
    offset.add_argument("--file", default="tran.dat")
    window(offset)

    ppm = command("ppm", run_ppm, "vdet")
    ppm.add_argument("--file", default="tran.dat")
    held = ppm.add_mutually_exclusive_group(required=True)
    held.add_argument("--holds", type=_numbers, help="s, two per symbol")
    held.add_argument("--slots", type=_slots, help="enable edges to hold after, two per symbol")
    ppm.add_argument("--enable-vector", default="enable")
    ppm.add_argument("--hold", type=_number, default=990e-9, help="s after the slot's enable edge")
    ppm.add_argument("--first-enable", type=_number, help="s, first enable edge the deck assumes")
    ppm.add_argument("--period", type=_number, default=1e-6, help="s")
    ppm.add_argument("--tolerance", type=_number, default=1e-9, help="s")
    ppm.add_argument("--symbols", type=_symbols, required=True)
    ppm.add_argument("--names", type=_names, default=["delta_26_mv", "delta_74_mv"])

    current = command("current", run_current, "idd")
    current.add_argument("--file", default="tran.dat")
    window(current)
    return parser


def _format(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise MeasureError(f"figure {value} is not finite")
    return f"{value:.6g}"


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        lines = [f"{name} = {_format(value)}" for name, value in args.run(args)]
    except MeasureError as error:
        print(f"ifmeas {args.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
