import subprocess

import pytest

from conftest import ROOT
from model_bench import BenchError, delay_error_pct, lookup_delays
from model_cases import CaseError, events, model_parameters, read_figures, strike_cases
from stimulus import Scenario

BLOCKS = {
    "sldrv_rise_ns": 0.31, "sldrv_fall_ns": 0.37, "xor_rise_ns": 0.23, "xor_fall_ns": 0.13,
    "tree_rise_ns": 0.41, "tree_fall_ns": 0.29, "encoder_ns": 0.53, "setup_ns": 0.11,
    "column_pj": 0.2, "ematch_pj": 0.05, "capture_pj": 0.3, "idle_clock_pj": 0.05, "write_pj": 1.0,
    "cell_leakage_na": 0.27, "vdd": 1.8,
}


def strike_figures(group_flip=-1.0):
    figures = {}
    for state, (g1, g2) in {0: ("ad", "cb"), 1: ("ab", "cd")}.items():
        for group in (1, 2):
            figures[f"group_s{state}_g{group}_flip_fc"] = group_flip
            figures[f"group_s{state}_g{group}_hold_fc"] = 1500 if group_flip < 0 else group_flip * 0.97
            figures[f"group_s{state}_g{group}_recovery_ns"] = 0.5 + 0.1 * group + 0.2 * state
        for x in g1:
            for y in g2:
                name = f"pair_s{state}_{x}{y}"
                if x + y in ("ac", "bd", "db"):
                    figures.update({f"{name}_hold_fc": 40, f"{name}_flip_fc": 43, f"{name}_above_flipped": 1})
                else:
                    figures.update({f"{name}_hold_fc": 1500, f"{name}_flip_fc": -1})
    return figures


SCENARIO = """preset 0 1111
""" + "".join(f"preset {entry} {0x2000 + entry:04x}\n" for entry in range(1, 16)) + """valid ffff
search 0000
search 1111
search 1110
search 1111
"""


def test_read_figures_skips_other_lines():
    assert read_figures("x = 1.5\nnoise\ny = abc\nz = -2e-3\n") == {"x": 1.5, "z": -2e-3}


def test_events_merge_pins_and_expectations_in_time_order():
    text = events(Scenario(SCENARIO))
    lines = text.splitlines()
    assert lines[0] == "preset 0 1111"
    assert sum(line.startswith("expect") for line in lines) == 4
    times = [float(line.split()[1]) for line in lines if not line.startswith("preset")]
    assert times == sorted(times)
    # the second lookup finds entry 0
    expects = [line for line in lines if line.startswith("expect")]
    assert expects[1].split()[2:] == ["1", "0", "0"]
    assert expects[2].split()[2:] == ["0", "0", "0"]


def test_strike_cases_expect_hold_on_one_group_and_flip_at_the_pair_charge():
    lines = strike_cases(strike_figures()).splitlines()
    assert "strike group_s0_g1_150fc 0 150 0 0 150 hold" in lines
    assert "strike group_s1_g2_150fc 1 0 0 150 150 hold" in lines
    assert "strike pair_s0_ac_43fc 0 43 0 43 0 flip" in lines
    assert "strike pair_s0_ac_40fc 0 40 0 40 0 hold" in lines
    assert "strike pair_s0_ab_1500fc 0 1500 1500 0 0 hold" in lines
    assert not any(line.startswith("strike pair_s0_ab_") and line.endswith("flip") for line in lines)


@pytest.mark.parametrize("change", [
    {"pair_s0_ac_flip_fc": None},
    {"pair_s0_ac_hold_fc": 50},
    {"pair_s1_bd_above_flipped": 0.5},
])
def test_strike_cases_refuse_missing_or_inconsistent_figures(change):
    figures = strike_figures()
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(CaseError):
        strike_cases(figures)


def test_model_parameters_need_every_block_figure():
    figures = {**BLOCKS, **strike_figures()}
    text = model_parameters(figures)
    assert "group 1 2 -1 0.9" in text
    assert "pair 0 0 2 43" in text          # a and c
    del figures["encoder_ns"]
    with pytest.raises(CaseError):
        model_parameters(figures)


def test_delay_error_against_the_worst_of_both_in_either_order():
    assert delay_error_pct({1: 1.0, 2: 1.2}, {1: 1.1, 2: 1.0}) == pytest.approx((1.2, 1.1, 100 / 11))
    assert delay_error_pct({1: 1.0, 2: 0.8}, {1: 0.9, 2: 1.25}) == pytest.approx((1.0, 1.25, 20.0))
    with pytest.raises(BenchError):
        delay_error_pct({1: 1.0}, {1: 1.0, 2: 1.0})
    with pytest.raises(BenchError):
        delay_error_pct({}, {})


def test_lookup_delays_leave_out_lookups_that_moved_nothing():
    assert lookup_delays("lookup 1 delay_ns 1.2500\nlookup 2 delay_ns -1.0000\nx\n") == {1: 1.25}


def model_run(tmp_path, figures, plusargs):
    (tmp_path / "params.txt").write_text(model_parameters(figures))
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/sigtag_model_pkg.sv"),
                    str(ROOT / "rtl/sigtag_model.sv"), str(ROOT / "benches/model/sigtag_model_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+sigtag_params={tmp_path / 'params.txt'}", *plusargs],
                            capture_output=True, text=True, check=True)
    return result.stdout


def test_model_times_a_lookup_as_the_sum_of_its_blocks(tmp_path):
    (tmp_path / "case.events").write_text(events(Scenario(SCENARIO)))
    output = model_run(tmp_path, {**BLOCKS, **strike_figures()}, [f"+events={tmp_path / 'case.events'}"])
    figures = read_figures(output)
    assert figures["lookup_failures"] == 0
    delays = lookup_delays(output)
    settle = BLOCKS["encoder_ns"] + BLOCKS["setup_ns"]
    # 0000 to 1111: keys 0, 4, 8 and 12 rise, entry 0 goes miss to hit
    assert delays[2] == pytest.approx(BLOCKS["sldrv_rise_ns"] + BLOCKS["xor_rise_ns"] + BLOCKS["tree_rise_ns"] + settle, abs=2e-3)
    # 1111 to 1110: key 0 falls, entry 0 goes hit to miss
    assert delays[3] == pytest.approx(BLOCKS["sldrv_fall_ns"] + BLOCKS["xor_fall_ns"] + BLOCKS["tree_fall_ns"] + settle, abs=2e-3)


def test_model_strikes_follow_the_critical_charges(tmp_path):
    figures = {**BLOCKS, **strike_figures()}
    (tmp_path / "strikes.txt").write_text(strike_cases(figures))
    assert read_figures(model_run(tmp_path, figures, [f"+strikes={tmp_path / 'strikes.txt'}"]))["strike_errors"] == 0

    # a cell whose one group flips below 150 fC breaks the one-group cases
    weak = {**BLOCKS, **strike_figures(group_flip=120)}
    output = model_run(tmp_path, weak, [f"+strikes={tmp_path / 'strikes.txt'}"])
    assert read_figures(output)["strike_errors"] == 4 + 4
