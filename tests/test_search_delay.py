import subprocess
import sys

import pytest

from conftest import ROOT
from wavegen import ramp, write

VDD = 1.8
EDGE = 30e-9
CLOCK_EDGE = 8e-9


def step(time, rising=True, width=0.1e-9):
    low, high = (0, VDD) if rising else (VDD, 0)
    return ramp([(0, low), (time - width / 2, low), (time + width / 2, high)])


def flat(level):
    return ramp([(0, level)])


def sweep_signals(leads, setup, clock_to_q=0.3e-9):
    """Flip-flop copies that capture when their D lead is at least setup."""
    signals = {"setup_clk0": step(CLOCK_EDGE)}
    lines = []
    for direction in ("rise", "fall"):
        for number, lead in enumerate(leads):
            name = f"{direction}{number}"
            rising = direction == "rise"
            signals[f"setup_d_{name}"] = step(CLOCK_EDGE - lead, rising)
            captured = lead >= setup[direction]
            start = 0 if rising else VDD
            signals[f"setup_q_{name}"] = (step(CLOCK_EDGE + clock_to_q, rising) if captured
                                          else flat(start))
            lines.append(f"{name} {direction} setup_clk0 {CLOCK_EDGE * 1e9}")
    return signals, "\n".join(lines) + "\n"


def macro_signals(key_edge, settle, index=5):
    signals = {f"key{bit}": flat(0) for bit in range(16)}
    signals["key3"] = step(key_edge)
    signals["hit_next"] = step(settle - 0.5e-9)
    for bit in range(4):
        signals[f"index_next{bit}"] = step(settle) if index >> bit & 1 else flat(0)
    signals["multi_next"] = flat(0)
    return signals


def run(tmp_path, signals, sweep, expected="43 1 5 0 0008 1\n", stop=40e-9):
    (tmp_path / "search.expect").write_text(expected)
    (tmp_path / "sweep.txt").write_text(sweep)
    write(tmp_path / "search.txt", signals, stop, step_s=10e-12)
    result = subprocess.run([sys.executable, str(ROOT / "tools/search_delay.py"),
                             str(tmp_path / "search.expect"), str(tmp_path / "sweep.txt"),
                             "--waves", str(tmp_path / "search.txt"), "--vdd", str(VDD)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


LEADS = [0.1e-9 * step_number for step_number in range(8)]


def test_known_answer(tmp_path):
    sweep, listing = sweep_signals(LEADS, {"rise": 0.25e-9, "fall": 0.45e-9})
    result, figures = run(tmp_path, {**macro_signals(25e-9, 28.2e-9), **sweep}, listing)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["setup_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["delay_ns"] == pytest.approx(3.7, abs=0.02)


def test_worst_direction_in_both_orders(tmp_path):
    for setup in ({"rise": 0.45e-9, "fall": 0.25e-9}, {"rise": 0.25e-9, "fall": 0.45e-9}):
        sweep, listing = sweep_signals(LEADS, setup)
        result, figures = run(tmp_path, {**macro_signals(25e-9, 27e-9), **sweep}, listing)
        assert figures["setup_ns"] == pytest.approx(0.5, abs=0.01)


def test_worst_lookup_in_both_orders(tmp_path):
    expected = "23 1 5 0 0008 1\n43 1 5 0 0008 2\n"
    sweep, listing = sweep_signals(LEADS, {"rise": 0.0, "fall": 0.0})
    for first, second in ((2e-9, 3e-9), (3e-9, 2e-9)):
        signals = {f"key{bit}": flat(0) for bit in range(16)}
        signals["key3"] = ramp([(0, 0), (4.95e-9, 0), (5.05e-9, VDD), (24.95e-9, VDD), (25.05e-9, 0)])
        signals["key4"] = ramp([(0, 0), (24.95e-9, 0), (25.05e-9, VDD)])
        signals["hit_next"] = ramp([(0, 0), (5e-9 + first, 0), (5.05e-9 + first, VDD),
                                    (25e-9 + second - 0.2e-9, VDD), (25e-9 + second - 0.1e-9, 0),
                                    (25e-9 + second - 0.05e-9, 0), (25e-9 + second, VDD)])
        signals.update({f"index_next{bit}": flat(VDD * (5 >> bit & 1)) for bit in range(4)})
        signals["multi_next"] = flat(0)
        result, figures = run(tmp_path, {**signals, **sweep}, listing, expected=expected)
        assert result.returncode == 0, result.stderr
        assert figures["settle_ns"] == pytest.approx(3.0, abs=0.03)


def test_slow_clock_to_q_is_not_captured(tmp_path):
    sweep, listing = sweep_signals(LEADS, {"rise": 0.0, "fall": 0.0})
    # the copy with the shortest lead captures, but 50% late
    sweep["setup_q_rise0"] = step(CLOCK_EDGE + 0.45e-9)
    result, figures = run(tmp_path, {**macro_signals(25e-9, 27e-9), **sweep}, listing)
    assert figures["setup_ns"] == pytest.approx(0.1, abs=0.01)


def test_wrong_result_fails(tmp_path):
    sweep, listing = sweep_signals(LEADS, {"rise": 0.2e-9, "fall": 0.2e-9})
    result, figures = run(tmp_path, {**macro_signals(25e-9, 27e-9, index=4), **sweep}, listing)
    assert result.returncode != 0
    assert "delay_ns" not in figures


def test_late_settle_fails(tmp_path):
    # register inputs still moving after the capture edge hold the wrong value at it
    sweep, listing = sweep_signals(LEADS, {"rise": 0.2e-9, "fall": 0.2e-9})
    result, figures = run(tmp_path, {**macro_signals(25e-9, 31e-9), **sweep}, listing)
    assert result.returncode != 0


def test_no_capture_at_longest_lead_fails(tmp_path):
    sweep, listing = sweep_signals(LEADS, {"rise": 0.2e-9, "fall": 1e-9})
    result, figures = run(tmp_path, {**macro_signals(25e-9, 27e-9), **sweep}, listing)
    assert result.returncode != 0


@pytest.mark.parametrize("listing", ["", "rise0 up setup_clk0 8\n", "rise0 rise setup_clk0\n"])
def test_garbled_sweep_fails(tmp_path, listing):
    sweep, _ = sweep_signals(LEADS, {"rise": 0.2e-9, "fall": 0.2e-9})
    result, figures = run(tmp_path, {**macro_signals(25e-9, 27e-9), **sweep}, listing)
    assert result.returncode != 0


def test_missing_register_input_fails(tmp_path):
    sweep, listing = sweep_signals(LEADS, {"rise": 0.2e-9, "fall": 0.2e-9})
    signals = {**macro_signals(25e-9, 27e-9), **sweep}
    del signals["multi_next"]
    result, figures = run(tmp_path, signals, listing)
    assert result.returncode != 0
