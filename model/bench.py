import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from ifmeas import MeasureError, envelope, noise_average, ppm_decode, read_values, read_wrdata, slot_holds
from model.fit import (FitError, SlotTiming, band_density, fit_coupling, fit_input, fit_ladder, fit_law, fit_stage,
                       fit_startup, white_noise)

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
SOURCE = Path(__file__).resolve().parent / "ifchain.va"

SOURCE_OHM = 1000  # differential source of every strip bench
IREF = 10e-6  # A, into the iref pin of every strip bench
GAIN_MHZ = 50
STRIP_AMPLITUDES_MV = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0)
STARTUP_ENABLE = 405e-9  # s, after 400 ns asleep
STARTUP_WINDOW = 95e-9  # s, awake part of a slot
STARTUP_TONES = {"sine": ("0.2m", 0), "cosine": ("0.2m", 90), "none": ("0", 0)}  # amplitude (V), phase (deg)
NOISE_STEP = 0.25e-9  # s, between input noise samples
NOISE_RECORD = 12e-6  # s, of the noise run
NOISE_SEED = 20261
PATTERN_SEED = 64
PACKET_SYMBOLS = 32
FIRST_ENABLE = 65.2e-9  # s, first enable edge of the sequencer sources
SLOT = 1e-6
HOLD = 990e-9  # s, after each enable edge
# A warning fails the run too, because ngspice goes on past a line that it could not read
NGSPICE_ERROR = re.compile(r"\b(error|fatal|warning)\b|simulation interrupted|timestep too small|no convergence",
                           re.IGNORECASE)


class BenchError(RuntimeError):
    pass


FAILURES = (BenchError, FitError, MeasureError, OSError)


# DECKS AND RUNS

class Runner:
    def __init__(self, work, header, netlist):
        self.work = work
        self.fields = {"header": header, "netlist": netlist, "root": str(ROOT)}
        self.seconds = 0.0
        self.lock = threading.Lock()

    def deck(self, template, name, **fields):
        text = (DECKS / template).read_text()
        for key, value in {**self.fields, **fields}.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@\w+@", text)
        if left:
            raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
        path = self.work / name
        path.write_text(text)
        return path

    def ngspice(self, template, *outputs, name=None, **fields):
        name = name or Path(template).stem
        deck = self.deck(template, f"{name}.sp", **fields)
        log = self.work / f"{name}.log"
        for output in outputs:
            (self.work / output).unlink(missing_ok=True)
        started = time.monotonic()
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        with self.lock:
            self.seconds += time.monotonic() - started
        text = log.read_text(errors="replace")
        problem = NGSPICE_ERROR.search(text)
        if status != 0 or problem:
            raise BenchError(f"ngspice failed on {deck.name} (exit {status}"
                             f"{', ' + problem.group(0).strip() if problem else ''}), see {log}")
        missing = [output for output in outputs if not (self.work / output).is_file()]
        if missing:
            raise BenchError(f"{deck.name} wrote no {', '.join(missing)}, see {log}")


def side_by_side(*tasks):
    """Results of the tasks, each run on its own thread, in the order given. Every task is waited
    for before a failure is raised, so that no ngspice run outlives the batch."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [pool.submit(task) for task in tasks]
    errors = [future.exception() for future in futures if future.exception() is not None]
    for error in errors:
        if not isinstance(error, FAILURES):
            raise error
    if len(errors) == 1:
        raise errors[0]
    if errors:
        raise BenchError("\n".join(str(error) for error in errors))
    return [future.result() for future in futures]


def complex_vectors(data, *names):
    return [data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in names]


def at_frequency(freq, values, target):
    """values interpolated on a log frequency axis at target, a frequency or an array of them."""
    log_freq, log_target = np.log10(freq), np.log10(target)
    return np.interp(log_target, log_freq, values.real) + 1j * np.interp(log_target, log_freq, values.imag)


def tone_fit(t, values, freq, start, stop, reference=0.0):
    """Peak amplitude of the tone at freq in values between start and stop, and its phase (rad)
    against a sine that starts at reference."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise BenchError(f"too few samples between {start:g} and {stop:g} s")
    phase = 2 * math.pi * freq * (t[inside] - reference)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(phase.size)])
    coefficients, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1])), float(math.atan2(coefficients[1], coefficients[0]))


# TRANSISTOR BLOCKS

def fit_chain(runner):
    runner.ngspice("chain.sp", "op.txt", "chain_ac.dat", "chain_noise.dat")
    op = read_values(runner.work / "op.txt", ("det_level", "iref_level", "gate_level"))
    names = ["vin", "in1", "out1", "in2", "out2", "in3", "out3", "in4", "out4", "in5", "out5"]
    data = read_wrdata(runner.work / "chain_ac.dat", ["frequency"] + [f"{n}_{part}" for n in names for part in ("re", "im")])
    freq = data["frequency"]
    nodes = dict(zip(names, complex_vectors(data, *names)))

    card = {}
    current = (1 - nodes["vin"]) / SOURCE_OHM
    card["c_in"], card["r_in"], card["c_stage"] = fit_input(freq, nodes["vin"], nodes["in1"], current)
    for stage in range(1, 6):
        ratio = nodes[f"out{stage}"] / nodes[f"in{stage}"]
        card[f"gain{stage}"], card[f"pole{stage}"] = fit_stage(freq, ratio)
    for coupling in range(1, 5):
        ratio = nodes[f"in{coupling + 1}"] / nodes[f"out{coupling}"]
        card[f"transmission{coupling}"], card[f"corner{coupling}"] = fit_coupling(freq, ratio)
    card["det_level"] = op["det_level"]
    card["r_iref"] = op["iref_level"] / IREF
    return card, op, freq, nodes


def fit_start(runner):
    record = STARTUP_ENABLE - 10e-9

    def run(strip, tone):
        amplitude, phase = STARTUP_TONES[tone]
        name = f"startup_{strip}_{tone}"
        runner.ngspice("startup.sp", f"{name}.dat", name=name, awake=strip, tone_amp=amplitude, tone_phase=phase,
                       output=f"{name}.dat", enable=f"{STARTUP_ENABLE:.4g}",
                       stop=f"{STARTUP_ENABLE + STARTUP_WINDOW:.4g}", record=f"{record:.4g}")
        return read_wrdata(runner.work / f"{name}.dat", ("time", "vdiff"))

    runs = side_by_side(*[partial(run, strip, tone) for strip in (0, 1) for tone in STARTUP_TONES])
    woken, awake = runs[:3], runs[3:]
    t = woken[0]["time"]
    t = t[(t >= STARTUP_ENABLE) & (t <= STARTUP_ENABLE + STARTUP_WINDOW)]

    def strip_envelope(strip_runs):
        sine, cosine, none = ((run["time"], run["vdiff"]) for run in strip_runs)
        return envelope(t, sine, cosine, none)

    return fit_startup(t, strip_envelope(woken), strip_envelope(awake), STARTUP_ENABLE,
                       STARTUP_ENABLE + 10e-9, STARTUP_ENABLE + STARTUP_WINDOW)


def fit_rectifier(runner, op, strip_gain):
    runner.ngspice("rectifier_ac.sp", "rectifier_ac.dat", gate_level=f"{op['gate_level']:.6g}")
    data = read_wrdata(runner.work / "rectifier_ac.dat", ("frequency", "mid_re", "mid_im", "det_re", "det_im"))
    ladder = fit_ladder(data["frequency"], *complex_vectors(data, "mid", "det"))

    # Drive at the stage5 input that each strip amplitude gives, from the chain's .ac
    levels = ["0"] + [f"{amplitude * 1e-3 * strip_gain['in5']:.4e}" for amplitude in STRIP_AMPLITUDES_MV]
    runner.ngspice("rectifier_sweep.sp", *[f"sweep_{level}.dat" for level in levels], amplitudes=" ".join(levels))
    timing = SlotTiming()
    empty = None
    amplitudes, phases, rises = [], [], []
    for level in levels:
        run = read_wrdata(runner.work / f"sweep_{level}.dat", ("time", "vrect", "vdet"))
        held = float(np.interp(timing.read, run["time"], run["vdet"]))
        if empty is None:
            empty = held
            continue
        amplitude, phase = tone_fit(run["time"], run["vrect"], timing.tone, 60e-9, 95e-9, timing.burst_start)
        amplitudes.append(amplitude)
        phases.append(phase)
        rises.append(held - empty)

    # The held value depends on the phase of the ripple when rel opens, so the law is fitted at
    # the phase that the tone has at the rectifier input.
    phase = float(np.angle(np.mean(np.exp(1j * np.array(phases)))))
    timing = timing._replace(phase=phase)
    law_gain, law_scale = fit_law(amplitudes, rises, ladder, timing)
    card = {"law_gain": law_gain, "law_scale": law_scale, "tau_a": ladder.tau_a, "tau_b": ladder.tau_b,
            "cap_ratio": ladder.cap_ratio}
    return card, np.array(amplitudes), np.array(rises), phase


# MODEL

def write_card(path, card):
    lines = [f"* model card written by model/bench.py from transistor runs at {os.environ.get('SIGNOFF_CORNER', '?')}",
             ".model ifchain_fit ifchain"]
    lines += [f"+ {name}={value:.6e}" for name, value in card.items()]
    path.write_text("\n".join(lines) + "\n")


def compile_model(work):
    target = work / "ifchain.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# STRETCH FIGURES ON THE MODEL

def write_noise(path, density, stop):
    t, values = white_noise(density, NOISE_STEP, stop, NOISE_SEED)
    np.savetxt(path, np.column_stack([t, values]), fmt="%.6e")


def model_noise(runner, fields, density, freq, model_out5):
    """Input noise density of the model from its transient output, referred through its own .ac gain."""
    write_noise(runner.work / "model_noise.txt", density, NOISE_RECORD + NOISE_STEP)
    runner.ngspice("model_noise.sp", "model_noise.dat", noise_file="model_noise.txt", noise_step=f"{NOISE_STEP:g}",
                   stop=f"{NOISE_RECORD:g}", **fields)
    run = read_wrdata(runner.work / "model_noise.dat", ("time", "vrect"))

    # The first microsecond carries the settling of the coupling corners
    settled = run["time"] >= 1e-6
    band_freq, output = band_density(run["time"][settled], run["vrect"][settled])
    gain = np.abs(at_frequency(freq, model_out5, band_freq))
    return float(np.sqrt(np.mean((output / gain) ** 2)))


def packet_pulses(symbols):
    """PWL pairs of a gate that is 1 for 80 ns from 20 ns after the enable of each pulse slot."""
    points = ["0 0"]
    for index, symbol in enumerate(symbols):
        slot = 3 + 2 * index + symbol
        start = FIRST_ENABLE + (slot - 1) * SLOT + 20e-9
        points += [f"{start:.6e} 0", f"{start + 0.1e-9:.6e} 1", f"{start + 80e-9:.6e} 1", f"{start + 80.1e-9:.6e} 0"]
    return " ".join(points)


def model_packets(runner, fields, density):
    vvp = ROOT / "build/syn/sequencer.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing, run make build")
    link = runner.work / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    symbols = [int(bit) for bit in np.random.default_rng(PATTERN_SEED).integers(0, 2, PACKET_SYMBOLS)]
    slots = list(range(3, 3 + 2 * PACKET_SYMBOLS))
    stop = FIRST_ENABLE + (slots[-1] - 1) * SLOT + HOLD + 10e-9
    write_noise(runner.work / "packet_noise.txt", density, stop + NOISE_STEP)

    # Icarus cannot be started again after a reset, so each tone gets its own ngspice run
    def packet(mhz):
        runner.ngspice("model_packet.sp", f"model_packet_{mhz}.dat", name=f"model_packet_{mhz}", tone_mhz=mhz,
                       noise_file="packet_noise.txt", noise_step=f"{NOISE_STEP:g}", stop=f"{stop:.6g}",
                       pulses=packet_pulses(symbols), **fields)
        run = read_wrdata(runner.work / f"model_packet_{mhz}.dat", ("time", "vdet", "enable"))
        holds = slot_holds(run["time"], run["enable"], slots, HOLD, FIRST_ENABLE, SLOT, 1e-9)
        deltas, errors = ppm_decode(run["time"], run["vdet"], holds, symbols)
        return errors, min(deltas) * 1e3

    tones = (26, 74)
    return dict(zip(tones, side_by_side(*[partial(packet, mhz) for mhz in tones])))


# COMMAND

def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    started = time.monotonic()
    runner = Runner(work, header, netlist)
    figures = []
    try:
        # TRANSISTOR BLOCKS
        # The start-up transients need nothing from the chain, so they run beside the chain and rectifier
        def chain_and_rectifier():
            card, op, freq, nodes = fit_chain(runner)
            strip_gain = {"in5": abs(at_frequency(freq, nodes["in5"], GAIN_MHZ * 1e6)),
                          "out5": abs(at_frequency(freq, nodes["out5"], GAIN_MHZ * 1e6))}
            return card, freq, nodes, strip_gain, fit_rectifier(runner, op, strip_gain)

        chain, tau_start = side_by_side(chain_and_rectifier, partial(fit_start, runner))
        card, freq, nodes, strip_gain, rectifier = chain
        card["tau_start"] = tau_start
        rectifier_card, rect_amplitudes, rect_rises, rect_phase = rectifier
        card.update(rectifier_card)
        chain_out5 = nodes["out5"]

        # MODEL CARD AND COMPILE
        card_path = work / "ifchain_card.spice"
        write_card(card_path, card)
        osdi = compile_model(work)
        fields = {"osdi": osdi, "card": card_path}

        # MODEL GAIN AGAINST TRANSISTORS
        runner.ngspice("model_ac.sp", "model_ac.dat", **fields)
        model = read_wrdata(work / "model_ac.dat", ("frequency", "out5_re", "out5_im"))
        model_out5 = complex_vectors(model, "out5")[0]
        if not np.allclose(model["frequency"], freq, rtol=1e-6):
            raise BenchError("model and transistor .ac differ in their frequencies")
        model_gain_db = 20 * math.log10(abs(at_frequency(freq, model_out5, GAIN_MHZ * 1e6)))
        transistor_gain_db = 20 * math.log10(strip_gain["out5"])
        write_table(work / "gain_curves.dat", ("frequency_hz", "transistor_db", "model_db"),
                    zip(freq, 20 * np.log10(np.abs(chain_out5)), 20 * np.log10(np.abs(model_out5))))

        # DETECTOR RISE, MODEL AGAINST TRANSISTORS
        # The burst phase is chosen so that the tone reaches the model's rectifier at the phase it had
        # in the transistor sweep.
        strip_mv = rect_amplitudes / strip_gain["out5"] * 1e3
        levels = ["0"] + [f"{amplitude * 1e-3:.4e}" for amplitude in strip_mv]
        phase = math.degrees(rect_phase - np.angle(at_frequency(freq, model_out5, GAIN_MHZ * 1e6)))
        runner.ngspice("model_rise.sp", *[f"model_rise_{level}.dat" for level in levels], amplitudes=" ".join(levels),
                       phase=f"{phase:.2f}", **fields)
        timing = SlotTiming()
        held = [float(np.interp(timing.read, run["time"], run["vdet"]))
                for run in (read_wrdata(work / f"model_rise_{level}.dat", ("time", "vdet")) for level in levels)]
        model_rises = np.array(held[1:]) - held[0]
        write_table(work / "detector_rise.dat", ("strip_amplitude_mv", "transistor_rise_mv", "model_rise_mv"),
                    zip(strip_mv, rect_rises * 1e3, model_rises * 1e3))

        # STRETCH
        # Noise and packets are figures of the model alone. The transistors give only the noise
        # density that sizes the input source.
        transistor_noise = read_wrdata(work / "chain_noise.dat", ("frequency", "vn"))
        density = noise_average(transistor_noise["frequency"], transistor_noise["vn"])
        noise, packets = side_by_side(partial(model_noise, runner, fields, density, freq, model_out5),
                                      partial(model_packets, runner, fields, density))

        figures += [(f"fit_{name}", value) for name, value in card.items()]
        figures += [
            ("transistor_gain_db", transistor_gain_db),
            ("model_gain_db", model_gain_db),
            ("gain_err_db", abs(model_gain_db - transistor_gain_db)),
            ("model_rise_1mv_mv", float(np.interp(1.0, strip_mv, model_rises * 1e3))),
            ("transistor_rise_1mv_mv", float(np.interp(1.0, strip_mv, rect_rises * 1e3))),
            ("transistor_noise_nv", density * 1e9),
            ("model_noise_nv", noise * 1e9),
            ("noise_err_db", abs(20 * math.log10(noise / density))),
            ("packet_errors_26", packets[26][0]),
            ("packet_errors_74", packets[74][0]),
            ("model_packet_least_26_mv", packets[26][1]),
            ("model_packet_least_74_mv", packets[74][1]),
        ]
    except FAILURES as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures += [("ngspice_s", runner.seconds), ("command_s", time.monotonic() - started),
                ("cpu_s", children.ru_utime + children.ru_stime)]
    print("\n".join(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"
                    for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
