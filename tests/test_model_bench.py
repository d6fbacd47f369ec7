import math
from functools import partial

import numpy as np
import pytest

from model import bench
from model.bench import BenchError, Runner, packet_pulses, tone_fit

NS = 1e-9


# TONE AT THE RECTIFIER INPUT

def test_tone_amplitude_and_phase():
    t = np.arange(0, 140 * NS, 0.1 * NS)
    values = 0.1 * np.sin(2 * math.pi * 50e6 * (t - 20.5 * NS) + 0.7) + 0.02
    amplitude, phase = tone_fit(t, values, 50e6, 60 * NS, 95 * NS, 20.5 * NS)
    assert amplitude == pytest.approx(0.1, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)


def test_tone_cosine_leads_sine_by_a_quarter():
    t = np.arange(0, 140 * NS, 0.1 * NS)
    _, sine = tone_fit(t, np.sin(2 * math.pi * 50e6 * t), 50e6, 60 * NS, 95 * NS)
    _, cosine = tone_fit(t, np.cos(2 * math.pi * 50e6 * t), 50e6, 60 * NS, 95 * NS)
    assert cosine - sine == pytest.approx(math.pi / 2, abs=1e-6)


def test_tone_window_without_samples_refused():
    t = np.arange(0, 50 * NS, 0.1 * NS)
    with pytest.raises(BenchError):
        tone_fit(t, np.sin(2 * math.pi * 50e6 * t), 50e6, 60 * NS, 95 * NS)


# PACKET

def test_pulses_sit_in_the_slot_of_each_symbol():
    # Symbol 0 pulses in its first slot (slot 3), symbol 1 in its second (slot 6)
    numbers = [float(text) for text in packet_pulses([0, 1]).split()]
    times, levels = numbers[0::2], numbers[1::2]
    rises = [times[index] for index in range(1, len(levels)) if levels[index - 1] == 0 and levels[index] == 1]
    falls = [times[index] for index in range(1, len(levels)) if levels[index - 1] == 1 and levels[index] == 0]
    assert rises == pytest.approx([bench.FIRST_ENABLE + 2e-6 + 20.1 * NS, bench.FIRST_ENABLE + 5e-6 + 20.1 * NS])
    assert np.subtract(falls, rises) == pytest.approx([80 * NS, 80 * NS])


# DECKS AND RUNS

def test_deck_with_an_unfilled_field_refused(tmp_path):
    runner = Runner(tmp_path, "header.spice", "cells.spice")
    with pytest.raises(BenchError):
        runner.deck("model_ac.sp", "model_ac.sp")


def test_failing_deck_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "broken.sp").write_text("broken\nR1 a 0\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        Runner(tmp_path, "", "").ngspice("broken.sp")


def test_deck_that_writes_nothing_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "quiet.sp").write_text("quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(BenchError):
        Runner(tmp_path, "", "").ngspice("quiet.sp", "quiet.dat")


def test_command_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# RUNS SIDE BY SIDE

GOOD_DECK = "good\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nwrdata good.dat v(a)\n.endc\n.end\n"


def test_one_failing_run_fails_its_batch_with_its_log_named(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "good.sp").write_text(GOOD_DECK)
    (tmp_path / "broken.sp").write_text("broken\nR1 a 0\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    runner = Runner(tmp_path, "", "")
    with pytest.raises(BenchError, match="broken.log"):
        bench.side_by_side(partial(runner.ngspice, "good.sp", "good.dat"), partial(runner.ngspice, "broken.sp"))

    # The good run was waited for, and its time counts
    assert (tmp_path / "good.dat").is_file()
    assert runner.seconds > 0


def test_batch_gives_results_in_task_order(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "good.sp").write_text(GOOD_DECK)
    runner = Runner(tmp_path, "", "")

    def slow():
        runner.ngspice("good.sp", "good.dat")
        return "slow"

    assert bench.side_by_side(slow, lambda: "quick") == ["slow", "quick"]


def test_every_failed_run_of_a_batch_is_named():
    def failing(log):
        raise BenchError(f"ngspice failed, see {log}")

    with pytest.raises(BenchError) as error:
        bench.side_by_side(partial(failing, "a.log"), lambda: 1, partial(failing, "b.log"))
    assert "a.log" in str(error.value) and "b.log" in str(error.value)


def test_batch_lets_an_unexpected_error_through():
    def broken():
        raise TypeError("bug")

    with pytest.raises(TypeError):
        bench.side_by_side(lambda: 1, broken)
