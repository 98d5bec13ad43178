import subprocess
import sys

import pytest

from conftest import ROOT


def test_committed_netlists_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools/gen_netlists.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("sigtag.sp", "sigtag_array.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def test_setup_sweep_edges(tmp_path):
    import setup_sweep
    deck, listing = setup_sweep.sweep("sky130_fd_sc_hd__dfrtp_1", 0.0, 0.5, 0.1)
    lines = [line for line in listing.splitlines() if not line.startswith("#")]
    assert len(lines) == 12
    assert lines[0].split() == ["rise0", "rise", "setup_clk0", "8.0"]
    # the D edge of the copy with the longest lead is centred 0.5 ns ahead of the clock edge
    assert "vsetup_d_rise5 src_setup_d_rise5 0 pwl(0 0 7.4500n 0 7.5500n {vdd})" in deck
    assert "vsetup_d_fall0 src_setup_d_fall0 0 pwl(0 {vdd} 7.9500n {vdd} 8.0500n 0)" in deck


def test_setup_sweep_clock_buffers_equally_loaded():
    # A lighter last clock buffer gave its copies a faster clock edge and a shorter clock-to-Q,
    # which the setup measure took as its reference (setup read 0.574 ns at tt).
    import collections
    import setup_sweep
    for stop in (0.5, 0.6):
        deck, _ = setup_sweep.sweep("sky130_fd_sc_hd__dfrtp_1", 0.0, stop, 0.025)
        loads = collections.Counter(line.split()[1] for line in deck.splitlines()
                                    if line.startswith("xsetup_ff_"))
        assert set(loads.values()) == {setup_sweep.FLOPS_PER_CLOCK_BUFFER}, loads


def test_tiles_cover_the_critical_entry_and_column_once():
    import re
    import gen_netlists
    origins = gen_netlists.tiles()
    # entries 14 and 15 across all 16 bits, and bits 0 to 3 down all 16 entries
    assert len(origins) == 4 + 8 - 1
    assert gen_netlists.cell_node(15, 15, "a") == "xtile_e14_b12.xe1_b3_a"
    assert gen_netlists.cell_node(12, 0, "d") == "xtile_e12_b0.xe0_b0_d"
    assert gen_netlists.cell_node(13, 3, "b") == "xtile_e12_b0.xe1_b3_b"
    assert gen_netlists.cell_node(13, 4, "c") == "xcell_e13_b4.c"
    array = gen_netlists.array_netlist()
    cells = re.findall(r"^xcell_e(\d+)_b(\d+) ", array, re.M)
    assert len(cells) + 8 * len(origins) == 256
    assert len(re.findall(r"^xtile_", array, re.M)) == len(origins)
    # a tiled match node carries no estimated wire, a schematic one does
    assert "cmatch_e15_b15 " not in array and "cmatch_e13_b4 " in array


def test_wire_estimates_leave_out_the_tiles():
    import gen_netlists
    full_column = 16 * gen_netlists.ENTRY_PITCH_UM * gen_netlists.WIRE_FF_PER_UM
    assert gen_netlists.column_wire_ff(8) == pytest.approx(full_column * 14 / 16)
    assert gen_netlists.column_wire_ff(2) == 0
    full_word = 2 * 16 * gen_netlists.BIT_PITCH_UM * gen_netlists.WIRE_FF_PER_UM
    assert gen_netlists.word_wire_ff(7) == pytest.approx(full_word * 12 / 16)
    assert gen_netlists.word_wire_ff(14) == 0
