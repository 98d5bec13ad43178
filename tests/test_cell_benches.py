"""Known answers and refusals of the seu, write and glitch measures, on synthetic waves."""

import glitch_width
import pytest
import seu_recovery
import write_time
from wavegen import ramp, write

VDD = 1.8
NS = 1e-9


def flat(level):
    return ramp([(0, level)])


def dip(level, start, bottom, back, to=None):
    """A node at level that moves to bottom at start and comes back (or goes to `to`) at back."""
    end = level if to is None else to
    return ramp([(0, level), (start, level), (start + 0.05 * NS, bottom), (back, bottom),
                 (back + 0.1 * NS, end)])


def seu_case(case, state, struck_back=1.6 * NS, flips=False):
    high = "bd" if state == 0 else "ac"
    signals = {}
    for node in "abcd":
        level = VDD if node in high else 0.0
        other = VDD - level
        if node == "a":
            signals[f"{case}_{node}"] = dip(level, 1 * NS, other, struck_back,
                                            to=other if flips else None)
        elif flips:
            signals[f"{case}_{node}"] = dip(level, 1.2 * NS, other, 1.3 * NS, to=other)
        else:
            signals[f"{case}_{node}"] = flat(level)
    return signals


def test_seu_recovered_case(tmp_path, capsys):
    path = tmp_path / "seu.txt"
    write(path, {"vdd": flat(VDD), **seu_case("s0g1", 0), **seu_case("s1g1", 1, 1.3 * NS)},
          6 * NS)
    assert seu_recovery.main(["--waves", str(path), "--strike-ns", "1"]) == 0
    out = capsys.readouterr().out
    assert "upsets = 0" in out
    # node a leaves its 10% band just after 1 ns and re-enters 90% of the way back up from 1.6 ns
    recovery = float(out.split("recovery_ns = ")[1])
    assert recovery == pytest.approx(0.69, abs=0.02)


def test_seu_upset_gives_the_whole_window(tmp_path, capsys):
    path = tmp_path / "seu.txt"
    write(path, {"vdd": flat(VDD), **seu_case("s0g1", 0, flips=True)}, 6 * NS)
    assert seu_recovery.main(["--waves", str(path), "--strike-ns", "1"]) == 0
    out = capsys.readouterr().out
    assert "upsets = 1" in out
    assert float(out.split("recovery_ns = ")[1]) == pytest.approx(5.0, abs=0.01)


def test_seu_refuses_a_missing_node_and_an_unset_cell(tmp_path):
    signals = {"vdd": flat(VDD), **seu_case("s0g1", 0)}
    del signals["s0g1_c"]
    path = tmp_path / "seu.txt"
    write(path, signals, 4 * NS)
    assert seu_recovery.main(["--waves", str(path), "--strike-ns", "1"]) == 1
    signals = {"vdd": flat(VDD), **seu_case("s0g1", 0)}
    signals["s0g1_b"] = flat(VDD / 2)
    write(path, signals, 4 * NS)
    assert seu_recovery.main(["--waves", str(path), "--strike-ns", "1"]) == 1


def write_case(case, wl_rise, done, switches=True):
    new_high = "ac" if case == "w1" else "bd"
    signals = {f"{case}_wl": ramp([(0, 0), (wl_rise - 0.05 * NS, 0), (wl_rise + 0.05 * NS, VDD)])}
    for node in "abcd":
        new = VDD if node in new_high else 0.0
        old = VDD - new
        end = new if switches else old
        signals[f"{case}_{node}"] = ramp([(0, old), (wl_rise, old), (done, end)])
    return signals


def test_write_time_known_answer(tmp_path, capsys):
    path = tmp_path / "write.txt"
    write(path, {"vdd": flat(VDD), **write_case("w1", 2 * NS, 2.5 * NS),
                 **write_case("w0", 2 * NS, 3 * NS)}, 8 * NS)
    assert write_time.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    # the slower case's nodes reach 10% of their new rail at 90% of a 1 ns ramp
    assert float(out.split("time_ns = ")[1]) == pytest.approx(0.9, abs=0.02)


def test_write_time_between_coarse_samples(tmp_path, capsys):
    path = tmp_path / "write.txt"
    write(path, {"vdd": flat(VDD), **write_case("w1", 2 * NS, 2.5 * NS),
                 **write_case("w0", 2 * NS, 3.02 * NS)}, 8 * NS, step_s=50e-12)
    assert write_time.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    # the band is entered at 2.918 ns, between samples 50 ps apart; the word line crosses at 2 ns
    assert float(out.split("time_ns = ")[1]) == pytest.approx(0.918, abs=0.002)


def test_write_that_never_lands_gives_the_window(tmp_path, capsys):
    path = tmp_path / "write.txt"
    write(path, {"vdd": flat(VDD), **write_case("w1", 2 * NS, 2.5 * NS),
                 **write_case("w0", 2 * NS, 3 * NS, switches=False)}, 8 * NS)
    assert write_time.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("time_ns = ")[1]) == pytest.approx(6.0, abs=0.02)


def test_write_refuses_a_word_line_that_never_rises(tmp_path):
    signals = {"vdd": flat(VDD), **write_case("w1", 2 * NS, 2.5 * NS),
               **write_case("w0", 2 * NS, 3 * NS)}
    signals["w0_wl"] = flat(0.0)
    path = tmp_path / "write.txt"
    write(path, signals, 8 * NS)
    assert write_time.main(["--waves", str(path)]) == 1


def figure(out, name):
    values = [line.split(" = ")[1] for line in out.splitlines() if line.startswith(name + " = ")]
    assert len(values) == 1
    return float(values[0])


def test_glitch_width_known_answer(tmp_path, capsys):
    path = tmp_path / "glitch.txt"
    glitch = ramp([(0, VDD), (1 * NS, VDD), (1.1 * NS, 0), (1.4 * NS, 0), (1.5 * NS, VDD)])
    tree = ramp([(0, VDD), (2 * NS, VDD), (2.05 * NS, 0), (2.2 * NS, 0), (2.25 * NS, VDD)])
    write(path, {"vdd": flat(VDD), "s0_ematch": glitch, "s1_ematch": flat(VDD),
                 "tree_all_match_ematch": tree, "tree_ematch_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "width_ns") == pytest.approx(0.4, abs=0.01)
    assert figure(out, "tree_width_ns") == pytest.approx(0.2, abs=0.01)


def test_glitch_widths_keep_cells_and_tree_apart(tmp_path, capsys):
    # the longer glitch in either kind of column must not leak into the other figure
    path = tmp_path / "glitch.txt"
    short = ramp([(0, VDD), (1 * NS, VDD), (1.05 * NS, 0), (1.1 * NS, 0), (1.15 * NS, VDD)])
    long = ramp([(0, VDD), (1 * NS, VDD), (1.05 * NS, 0), (1.9 * NS, 0), (1.95 * NS, VDD)])
    for cell, tree, cell_ns, tree_ns in ((short, long, 0.1, 0.9), (long, short, 0.9, 0.1)):
        write(path, {"vdd": flat(VDD), "s0_ematch": cell, "tree_group0_b_ematch": tree}, 4 * NS)
        assert glitch_width.main(["--waves", str(path)]) == 0
        out = capsys.readouterr().out
        assert figure(out, "width_ns") == pytest.approx(cell_ns, abs=0.01)
        assert figure(out, "tree_width_ns") == pytest.approx(tree_ns, abs=0.01)


def test_glitch_with_no_dip_is_zero_and_a_miss_is_refused(tmp_path, capsys):
    path = tmp_path / "glitch.txt"
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(VDD), "tree_ematch_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "width_ns") == 0.0
    assert figure(out, "tree_width_ns") == 0.0
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(0.0), "tree_ematch_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1


def test_glitch_refuses_a_file_without_tree_or_cell_columns(tmp_path):
    path = tmp_path / "glitch.txt"
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1
    write(path, {"vdd": flat(VDD), "tree_ematch_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1
