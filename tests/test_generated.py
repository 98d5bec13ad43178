import subprocess
import sys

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
