"""The capture decks: strikes on the extracted path, one lookup a clock cycle."""

import re

import pytest

import drain_groups
import strike_decks
from test_drain_groups import listing


@pytest.fixture
def tile():
    return drain_groups.parse(listing())


def test_matching_levels_are_unchanged_by_an_explicit_key():
    for state in (0, 1):
        assert drain_groups.net_levels(state) == drain_groups.net_levels(state, key=state)
    assert drain_groups.net_levels(1) == {"a": 1, "c": 1, "b": 0, "d": 0, "match": 1,
                                         "up1": 1, "down1": 1, "up2": 0, "down2": 0}


def test_mismatching_cell_pulls_match_low_through_its_enabled_stack():
    # state 0 and key 1: sl high enables group 1's stack, whose pull-down (gate b) conducts
    levels = drain_groups.net_levels(0, key=1)
    assert levels["match"] == 0
    assert levels["down1"] == 0 and levels["up1"] == 0
    assert levels["up2"] == 1 and levels["down2"] == 0


def test_mismatching_cell_strikes_move_match_upward(tile):
    moved = dict(tile.strikes("xe0_b0", 1, 0, key=1))
    assert moved["match"] == "rise"
    assert dict(tile.strikes("xe0_b0", 1, 0))["match"] == "fall"


def test_sweep_offsets_stay_inside_their_own_lookup():
    offsets = strike_decks.sweep_offsets()
    assert offsets == sorted(set(offsets))
    assert min(offsets) >= strike_decks.CAPTURE_EARLIEST_NS
    assert max(offsets) <= strike_decks.CAPTURE_LATEST_NS
    assert {-3.0, -1.0, 0.5, 2.0, 4.0, 5.5} <= set(offsets)


def test_offsets_outside_the_lookup_and_unknown_targets_fail(tile):
    targets = strike_decks.capture_targets(tile)
    with pytest.raises(strike_decks.StrikeError):
        strike_decks.capture_cycles(targets, [("e15_b15_g1", 150, 6.0)])
    with pytest.raises(strike_decks.StrikeError):
        strike_decks.capture_cycles(targets, [("e13_b15_g1", 150, 0.0)])


def test_key_moves_one_ns_after_the_previous_falling_edge(tile):
    targets = strike_decks.capture_targets(tile)
    cycles = strike_decks.capture_cycles(targets, [("e14_b12_g1", 150, -1.0)])
    assert [lookup for lookup, *_ in cycles] == ["hit", "nohit", "nohit", "hit", "nohit"]
    lines = strike_decks.capture_sources(cycles)
    clock = next(line for line in lines if line.startswith("alter @vsrc_clk"))
    assert "10n 0 10.1n $&supply 15n $&supply 15.1n 0 22n 0" in clock
    key15 = next(line for line in lines if line.startswith("alter @vsrc_key15"))
    # 90ff from the second lookup (clk fell at 15 ns), 00ff again from the fourth (fell at 39 ns)
    assert key15 == "alter @vsrc_key15[pwl] = [ 0 0 16n 0 16.1n $&supply 40n $&supply 40.1n 0 52n 0 52.1n $&supply ]"
    assert not any(line.startswith("alter @vsrc_key14") for line in lines)


def test_deck_strikes_each_capture_once_and_counts_cells_and_tree_apart(tile):
    plan = [("e15_b15_g1", 1000, -1.0), ("e15_b15_g1", 150, 4.0), ("e15_ematch", 1000, -0.5)]
    deck = strike_decks.capture_deck(tile, "tile.nodes", plan, "* test")
    sources = re.findall(r"^i(\d+)_(\w+?)_(\w+) .* exp\(0 ([\d.e+-]+) ([\d.]+)n", deck, re.M)
    cycles = {int(number) for number, *_ in sources}
    assert cycles == {2, 3, 4}
    # the strike lands at the offset from its own lookup's rising edge
    times = {int(number): float(start) for number, _, _, _, start in sources}
    assert times[2] == pytest.approx(10 + 2 * 12 - 1.0)
    assert times[3] == pytest.approx(10 + 3 * 12 + 4.0)
    assert deck.count("echo \"window ") == 3
    assert "let wrong_cells = 0 + wrong_e15_b15_g1_1000fc + wrong_e15_b15_g1_150fc" in deck
    assert "let wrong_tree = 0 + wrong_e15_ematch_1000fc" in deck
    assert deck.count("capture: the hit lookup is not right without a strike") == 2


def test_ci_deck_strikes_every_cell_target_near_both_edges(tile):
    deck = strike_decks.capture_ci_deck(tile, "tile.nodes")
    for label in ("e15_b15_g1", "e15_b15_g2", "e14_b15_g1", "e14_b15_g2", "e14_b12_g1", "e14_b12_g2"):
        assert f"capture {label} 1000 fC at -1 ns" in deck
        assert f"capture {label} 150 fC at 4 ns" in deck
    assert "ematch 1000 fC" not in deck
