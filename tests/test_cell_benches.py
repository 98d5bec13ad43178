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


TREE_KINDS = ("tree_match_50fc_{net}_ematch", "tree_match_150fc_{net}_ematch",
              "tree_miss_50fc_{net}_bit0_ematch", "tree_miss_150fc_{net}_bit0_ematch")
TREE_FIGURES = ("tree_width_ns", "tree_width_150fc_ns", "tree_miss_width_ns",
                "tree_miss_width_150fc_ns")


def quiet_tree(net="ematch"):
    """One flat column of each search and charge of the tree: high when matching, low when not."""
    return {kind.format(net=net): flat(VDD if "_match_" in kind else 0.0) for kind in TREE_KINDS}


def pulse(level, start, width):
    """A node at level that crosses to the other rail at start for `width` at half supply."""
    other = VDD - level
    return ramp([(0, level), (start - 0.025 * NS, level), (start + 0.025 * NS, other),
                 (start + width - 0.025 * NS, other), (start + width + 0.025 * NS, level)])


def test_glitch_width_known_answer(tmp_path, capsys):
    path = tmp_path / "glitch.txt"
    glitch = ramp([(0, VDD), (1 * NS, VDD), (1.1 * NS, 0), (1.4 * NS, 0), (1.5 * NS, VDD)])
    tree = ramp([(0, VDD), (2 * NS, VDD), (2.05 * NS, 0), (2.2 * NS, 0), (2.25 * NS, VDD)])
    write(path, {"vdd": flat(VDD), "s0_ematch": glitch, "s1_ematch": flat(VDD),
                 **quiet_tree(), "tree_match_50fc_all_match_ematch": tree}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "width_ns") == pytest.approx(0.4, abs=0.01)
    assert figure(out, "tree_width_ns") == pytest.approx(0.2, abs=0.01)
    assert figure(out, "tree_miss_width_ns") == 0.0


def test_glitch_width_rising_glitch_on_a_missing_search(tmp_path, capsys):
    # a low ematch that rises through half supply at 1.5 ns and falls back at 2.1 ns: a false hit
    path = tmp_path / "glitch.txt"
    signals = {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}
    signals["tree_miss_50fc_group0_b_bit3_ematch"] = pulse(0.0, 1.5 * NS, 0.6 * NS)
    signals["tree_miss_150fc_all_match_b_bit0_ematch"] = pulse(0.0, 1.0 * NS, 1.3 * NS)
    write(path, signals, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "tree_miss_width_ns") == pytest.approx(0.6, abs=0.01)
    assert figure(out, "tree_miss_width_150fc_ns") == pytest.approx(1.3, abs=0.01)
    assert figure(out, "tree_width_ns") == 0.0 and figure(out, "tree_width_150fc_ns") == 0.0
    assert "missing search (bit 3), 50 fC on group0_b, ematch above half supply for 0.600 ns" in out


def test_glitch_width_rise_with_no_return_counts_to_the_end(tmp_path, capsys):
    path = tmp_path / "glitch.txt"
    signals = {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}
    signals["tree_miss_150fc_ematch_bit0_ematch"] = ramp([(0, 0), (3 * NS, 0), (3.1 * NS, VDD)])
    write(path, signals, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    assert figure(capsys.readouterr().out, "tree_miss_width_150fc_ns") == pytest.approx(0.95, abs=0.01)


@pytest.mark.parametrize("order", ["wider first", "wider last"])
def test_glitch_widths_pick_the_worst_of_each_kind(tmp_path, capsys, order):
    # every figure gets a wider and a narrower case; none may leak into another figure
    path = tmp_path / "glitch.txt"
    cases = {"width_ns": ("s0_ematch", "s1_ematch", VDD, 0.7, 0.3)}
    wide = {"tree_width_ns": 0.5, "tree_width_150fc_ns": 0.9, "tree_miss_width_ns": 0.4,
            "tree_miss_width_150fc_ns": 1.1}
    for kind, name in zip(TREE_KINDS, TREE_FIGURES):
        level = VDD if "_match_" in kind else 0.0
        cases[name] = (kind.format(net="group1_b"), kind.format(net="all_match"), level,
                       wide[name], wide[name] / 2)
    signals = {"vdd": flat(VDD)}
    for first, second, level, wider, narrower in cases.values():
        widths = (wider, narrower) if order == "wider first" else (narrower, wider)
        signals[first] = pulse(level, 1 * NS, widths[0] * NS)
        signals[second] = pulse(level, 1 * NS, widths[1] * NS)
    write(path, signals, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    for name, (_, _, _, wider, _) in cases.items():
        assert figure(out, name) == pytest.approx(wider, abs=0.01)


def test_glitch_with_no_dip_is_zero_and_a_wrong_start_is_refused(tmp_path, capsys):
    path = tmp_path / "glitch.txt"
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "width_ns") == 0.0
    for name in TREE_FIGURES:
        assert figure(out, name) == 0.0
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(0.0), **quiet_tree()}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1
    # a matching search that starts low, and a missing search that starts high
    for name, level in (("tree_match_150fc_ematch_ematch", 0.0),
                        ("tree_miss_50fc_ematch_bit0_ematch", VDD)):
        signals = {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}
        signals[name] = flat(level)
        write(path, signals, 4 * NS)
        assert glitch_width.main(["--waves", str(path)]) == 1


def test_glitch_refuses_a_file_without_tree_or_cell_columns(tmp_path):
    path = tmp_path / "glitch.txt"
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1
    write(path, {"vdd": flat(VDD), **quiet_tree()}, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1


@pytest.mark.parametrize("kind", TREE_KINDS)
def test_glitch_refuses_a_missing_kind_of_tree_column(tmp_path, kind):
    path = tmp_path / "glitch.txt"
    signals = {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}
    del signals[kind.format(net="ematch")]
    write(path, signals, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1


@pytest.mark.parametrize("name", [
    "tree_group0_b_ematch",                 # the old name, without search or charge
    "tree_hit_50fc_group0_b_ematch",        # unknown search
    "tree_match_75fc_group0_b_ematch",      # a charge the bench does not strike
    "tree_miss_50fc_group0_b_ematch",       # a missing search without its missing bit
    "tree_match_50fc_group0_b_bit3_ematch",  # a matching search with a missing bit
])
def test_glitch_refuses_a_garbled_tree_column(tmp_path, name):
    path = tmp_path / "glitch.txt"
    signals = {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}
    signals[name] = flat(0.0 if "_miss_" in name else VDD)
    write(path, signals, 4 * NS)
    assert glitch_width.main(["--waves", str(path)]) == 1


def test_glitch_refuses_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "glitch.txt"
    write(path, {"vdd": flat(VDD), "s0_ematch": flat(VDD), **quiet_tree()}, 4 * NS)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "1.8x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert glitch_width.main(["--waves", str(path)]) == 1
    path.write_text("")
    assert glitch_width.main(["--waves", str(path)]) == 1
    assert glitch_width.main(["--waves", str(tmp_path / "absent.txt")]) == 1


def passes_run(folder):
    """Two runs as the glitch deck writes them: the cells and the matching search, then the rest."""
    first = {"vdd": flat(VDD), "s0_ematch": flat(VDD)}
    second = {"vdd": flat(VDD)}
    for name, wave in quiet_tree().items():
        (first if "_match_" in name else second)[name] = wave
    second["tree_miss_150fc_ematch_bit0_ematch"] = pulse(0.0, 1 * NS, 0.8 * NS)
    write(folder / "glitch.txt", first, 6 * NS)
    write(folder / "glitch_pass2.txt", second, 3 * NS)
    listing = folder / "glitch.passes"
    listing.write_text("# runs\n"
                       f"glitch.txt strikes.txt {' '.join(n for n in first if n.startswith('tree_'))}\n"
                       f"glitch_pass2.txt strikes_pass2.txt {' '.join(n for n in second if n != 'vdd')}\n")
    return listing


def test_glitch_reads_every_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    listing = passes_run(tmp_path)
    assert glitch_width.main(["--passes", str(listing)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "tree_miss_width_150fc_ns") == pytest.approx(0.8, abs=0.01)
    assert figure(out, "tree_width_ns") == 0.0


def test_glitch_judges_the_cells_or_the_tree_alone(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    cells = tmp_path / "cells.txt"
    dip = ramp([(0, VDD), (1 * NS, VDD), (1.1 * NS, 0), (1.4 * NS, 0), (1.5 * NS, VDD)])
    write(cells, {"vdd": flat(VDD), "s0_ematch": dip, "s1_ematch": flat(VDD)}, 4 * NS)
    assert glitch_width.main(["--waves", str(cells), "--only", "cells"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "width_ns") == pytest.approx(0.4, abs=0.01)
    assert "tree_width_ns" not in out
    # the same file is short of every tree column, and a tree run must not hold cell columns
    assert glitch_width.main(["--waves", str(cells), "--only", "tree"]) == 1
    listing = passes_run(tmp_path)
    assert glitch_width.main(["--passes", str(listing), "--only", "tree"]) == 1
    assert glitch_width.main(["--passes", str(listing), "--only", "cells"]) == 1
    first = {name: wave for name, wave in quiet_tree().items() if "_match_" in name}
    write(tmp_path / "glitch.txt", {"vdd": flat(VDD), **first}, 6 * NS)
    capsys.readouterr()
    assert glitch_width.main(["--passes", str(listing), "--only", "tree"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "tree_miss_width_150fc_ns") == pytest.approx(0.8, abs=0.01)
    assert "\nwidth_ns" not in out and not out.startswith("width_ns")


def test_glitch_refuses_a_run_that_is_missing_or_short_of_its_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    listing = passes_run(tmp_path)
    text = listing.read_text()
    # a listed column that the run did not write
    listing.write_text(text.replace("strikes_pass2.txt", "strikes_pass2.txt tree_miss_50fc_x_bit1_ematch"))
    assert glitch_width.main(["--passes", str(listing)]) == 1
    # a column the list does not name
    listing.write_text(text.replace(" tree_miss_150fc_ematch_bit0_ematch", ""))
    assert glitch_width.main(["--passes", str(listing)]) == 1
    # a garbled list, and a run whose wave file is gone
    listing.write_text(text.replace("glitch_pass2.txt strikes_pass2.txt ", "glitch_pass2.txt "))
    assert glitch_width.main(["--passes", str(listing)]) == 1
    listing.write_text(text)
    (tmp_path / "glitch_pass2.txt").unlink()
    assert glitch_width.main(["--passes", str(listing)]) == 1
