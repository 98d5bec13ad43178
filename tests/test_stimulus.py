import subprocess
import sys

import pytest

import stimulus
from conftest import ROOT

PRESETS = "\n".join(f"preset {entry} {entry * 0x1111:04x}" for entry in range(16)) + "\n"


def scenario(body):
    return stimulus.Scenario(PRESETS + body)


def expected_rows(text):
    rows = []
    for line in text.splitlines()[1:]:
        sample, hit, index, multi, key, _ = line.split()
        rows.append((float(sample), int(hit), int(index), int(multi), key))
    return rows


def test_lowest_valid_index_and_multi_hit():
    rows = expected_rows(scenario("valid ffff\nwrite 9 2222\nsearch 2222\nsearch 3333\n"
                                  "search 1234\n").expected())
    assert [row[1:4] for row in rows] == [(1, 2, 1), (1, 3, 0), (0, 0, 0)]


def test_invalid_entry_never_hits():
    rows = expected_rows(scenario("valid fffb\nwrite 9 2222\nsearch 2222\n").expected())
    assert rows[0][1:4] == (1, 9, 0)


def test_old_tag_of_rewritten_entry_misses():
    rows = expected_rows(scenario("valid ffff\nwrite 3 abcd\nsearch 3333\nsearch abcd\n").expected())
    assert [row[1:4] for row in rows] == [(0, 0, 0), (1, 3, 0)]


def test_key_timing_and_sample():
    text = scenario("valid ffff\nsearch 1111\nsearch 2222\n")
    rows = expected_rows(text.expected())
    # first capture edge at 10 ns, then one lookup a cycle; sampled 4 ns after each falling edge,
    # where the datasheet has the outputs valid
    assert [row[0] for row in rows] == [24.0, 44.0]
    key = text.pins["key0"]
    assert key.level_at(4.9) == 0 and key.level_at(5.0) == 1
    assert text.pins["search"].level_at(5.0) == 1


def test_key_held_past_the_falling_edge():
    text = scenario("valid ffff\nsearch 1111\nwrite 2 0000\nsearch 2222\n")
    # the second sample is taken at 20 ns, and nothing moves until 1 ns after it
    for name in ("waddr1", "wdata0", "wen", "key1"):
        moved = [step / 10 for step in range(101, 400) if text.pins[name].level_at(step / 10)
                 != text.pins[name].level_at(10.0)]
        assert not moved or moved[0] >= 21.0, name


def test_write_sequence():
    text = scenario("valid ffff\nwrite 3 abcd\nwrite 4 1234\nsearch abcd\n")
    wen = text.pins["wen"].steps
    # wen pulses after the address setup; the next address changes at the hold after wen falls
    # wen high for the datasheet's least pulse, 5 ns
    assert wen[1:] == [(5.0, 1), (10.0, 0), (13.0, 1), (18.0, 0)]
    assert text.pins["waddr2"].steps[1:] == [(12.0, 1)]
    assert text.pins["valid3"].level_at(10) == 0 and text.pins["valid3"].level_at(13) == 1


def test_stimulus_lines():
    deck = scenario("valid ffff\nsearch 1111\n").stimulus("xmacro")
    assert "xpin_key0 src_key0 0 0 vdd_pins vdd_pins key0 sky130_fd_sc_hd__buf_2" in deck
    assert ".ic v(xmacro.xarray.xcell_e1_b4.a)={vdd} v(xmacro.xarray.xcell_e1_b4.c)={vdd}" \
           " v(xmacro.xarray.xcell_e1_b4.b)=0 v(xmacro.xarray.xcell_e1_b4.d)=0" in deck
    assert ".ic v(xmacro.xarray.xcell_e0_b4.a)=0" in deck
    # cells of the drawn tiles are reached inside their tile
    assert ".ic v(xmacro.xarray.xtile_e14_b12.xe1_b3_a)={vdd}" in deck
    assert ".ic v(xmacro.xarray.xtile_e0_b0.xe1_b0_a)={vdd}" in deck
    assert ".ic v(xmacro.xarray.xtile_e0_b0.xe0_b3_a)=0" in deck


def test_presets_of_some_entries_in_a_named_array():
    deck = scenario("valid ffff\nsearch 1111\n").stimulus("xmacro", array="xrows", entries=[14, 15])
    assert ".ic v(xrows.xtile_e14_b12.xe1_b3_a)={vdd}" in deck
    assert ".ic v(xrows.xtile_e14_b0.xe0_b0_a)=0" in deck
    assert "xcell_e" not in deck
    assert deck.count(".ic ") == 32


def test_packed_lookups_keep_the_case_set():
    text = (ROOT / "tests/cases/power.txt").read_text()
    full = stimulus.Scenario(text)
    packed = stimulus.Scenario(text, packed=(3, 20))
    assert [row[1:5] for row in packed.lookups] == [row[1:5] for row in full.lookups]
    assert len(packed.lookups) == 8
    # the same first lookup, then one every three cycles, then the idle window
    assert packed.lookups[0][0] == full.lookups[0][0]
    assert [edge for edge, *_ in packed.lookups][1] - packed.lookups[0][0] == 60.0
    assert packed.window_start_ns == full.window_start_ns == 485.0
    assert packed.window_stop_ns == 485.0 + 8 * 60.0
    assert (packed.idle_start_ns, packed.idle_stop_ns) == (965.0, 1365.0)
    deck = packed.stimulus("xmacro")
    assert ".csparam omitted_cycles=376" in deck
    assert ".csparam full_window=8000.000e-9" in deck


@pytest.mark.parametrize("body", ["valid ffff\nsearch 1111\n",
                                  "valid ffff\nspacing 2\nsearch 1111\n",
                                  "valid ffff\nspacing 10\nsearch 1111\nspacing 20\nsearch 2222\n"])
def test_bad_packing_fails(body):
    with pytest.raises(stimulus.ScenarioError):
        stimulus.Scenario(PRESETS + body, packed=(3, 20))


@pytest.mark.parametrize("body", ["search\n", "search 12345\n", "write 16 0000\n", "frob 1\n",
                                  "valid\n", "search tag\n", "spacing 0\n", "valid ffff\n"])
def test_bad_scenarios_fail(body):
    with pytest.raises(stimulus.ScenarioError):
        scenario(body)


def test_missing_preset_fails():
    with pytest.raises(stimulus.ScenarioError):
        stimulus.Scenario("preset 0 1234\nsearch 1234\n")


@pytest.mark.parametrize("case", sorted((ROOT / "tests/cases").glob("*.txt")))
def test_project_cases_build(case, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/stimulus.py"), str(case), "--out",
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{case.stem}.expect").read_text().count("\n") > 1


def test_function_scenario_checks_multi_hit():
    # The function row runs this scenario at every corner, and it is the only one that checks a
    # registered multi_hit high away from tt.
    rows = expected_rows(stimulus.Scenario((ROOT / "tests/cases/macro.txt").read_text()).expected())
    assert len(rows) >= 16
    assert [row[1:4] for row in rows if row[3]] == [(1, 7, 1)]
