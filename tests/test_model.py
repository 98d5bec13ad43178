import re
import subprocess

import pytest

from conftest import ROOT
from model_cases import BLOCK_PARAMETERS, MOVABLE, CaseError, events, model_parameters, read_figures
from stimulus import SAMPLE_AFTER_EDGE_NS, Scenario

SOURCES = ("rtl/sigtag_model_pkg.sv", "rtl/sigtag_model.sv", "benches/model/sigtag_model_tb.sv")

BLOCKS = {
    "sldrv_rise_ns": 0.31, "sldrv_fall_ns": 0.37, "xor_rise_ns": 0.23, "xor_fall_ns": 0.13,
    "tree_rise_ns": 0.41, "tree_fall_ns": 0.29, "encoder_ns": 0.53, "setup_ns": 0.11,
    "column_pj": 0.2, "match_pj": 0.013, "ematch_pj": 0.05, "capture_clock_pj": 0.3,
    "capture_output_pj": 0.07, "idle_clock_pj": 0.04, "write_pj": 1.1,
    "cell_leakage_na": 0.27, "decoder_leakage_na": 1.5, "sldrv_leakage_na": 0.11,
    "bldrv_leakage_na": 0.13, "tree_leakage_na": 0.05, "encoder_leakage_na": 2.9, "vdd": 1.8,
}
NO_LEAKAGE = {**BLOCKS, **{name: 0.0 for name in BLOCK_PARAMETERS if name.endswith("_leakage_na")}}

# Strike boundary with a distinct figure for every state, group and node: from 150 fC on, each
# node of the other group flips at 16 fC (8 fC at 1 pC) times the factor, plus 2 fC on the second
# node; at 20 fC nothing flips.
FACTOR = {(0, 1): 1.0, (0, 2): 1.25, (1, 1): 1.5, (1, 2): 1.75}
BOUNDARY_BASE = {20: -1, 50: 80, 150: 16, 1000: 8}
EQUAL_FLIP = {0: 40, 1: 44}
# a strike from 2.25 to 0.25 ns before a sampling edge may change that sample
CAPTURE_WINDOW = (2.25, 0.25)


def boundary_flip(state, group, first, node):
    base = BOUNDARY_BASE[first]
    if base < 0:
        return -1
    return base * FACTOR[(state, group)] + 2 * MOVABLE[state][3 - group].index(node)


def recovery(state, group, charge):
    return {50: 0.8, 150: 1.2, 1000: 2.0}[charge] + 0.5 * (group - 1) + 0.25 * state


def boundary_lines(flip=boundary_flip):
    lines = ["# strike boundary for the model's tests", f"capture_window {CAPTURE_WINDOW[0]:g} {CAPTURE_WINDOW[1]:g}"]
    for state in (0, 1):
        for x in MOVABLE[state][1]:
            for y in MOVABLE[state][2]:
                lines.append(f"equal {state} {x} {y} {EQUAL_FLIP[state] - 1} {EQUAL_FLIP[state]}")
        for group in (1, 2):
            for first in (20, 50, 150, 1000):
                for node in MOVABLE[state][3 - group]:
                    value = flip(state, group, first, node)
                    hold = 300 if value < 0 else -1 if value == 0 else value - 0.5
                    lines.append(f"boundary {state} {group} {first} {node} {hold:g} {value:g}")
            for charge in (50, 150, 1000):
                lines.append(f"recovery {state} {group} {charge} {recovery(state, group, charge):g}")
    return lines


def compile_model(tmp_path):
    vvp = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / source) for source in SOURCES)],
                   check=True)
    return vvp


def run_model(tmp_path, plusargs, params=BLOCKS, boundary=None):
    """Run the model bench; returns (exit code, output)."""
    vvp = tmp_path / "model.vvp"
    if not vvp.exists():
        compile_model(tmp_path)
    arguments = list(plusargs)
    if params is not None:
        (tmp_path / "params.txt").write_text(model_parameters(params) if isinstance(params, dict) else params)
        arguments.append(f"+sigtag_params={tmp_path / 'params.txt'}")
    if boundary is not None:
        (tmp_path / "boundary.txt").write_text("\n".join(boundary) + "\n")
        arguments.append(f"+sigtag_boundary={tmp_path / 'boundary.txt'}")
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    output = result.stdout + result.stderr
    failed = result.returncode != 0 or "$finish called" not in output or "FATAL" in output
    return failed, output


def model_figures(tmp_path, plusargs, **options):
    failed, output = run_model(tmp_path, plusargs, **options)
    assert not failed, output
    return read_figures(output), output


# pin events written by the tests

class Pins:
    """Pin changes over time, written in time order as the bench's events lines."""

    def __init__(self, presets=None):
        self.levels = {"key": "0000", "valid": "0000", "wdata": "0000", "waddr": "0", "search": 0,
                       "clk": 0, "rst_n": 0, "wen": 0}
        self.presets = [f"preset {entry} {tag:04x}" for entry, tag in (presets or {}).items()]
        self.changes = []
        self.lines = []
        self.set(4.0, rst_n=1)

    def set(self, time_ns, **levels):
        for name, level in levels.items():
            if isinstance(level, int) and name in ("key", "valid", "wdata"):
                level = f"{level:04x}"
            elif isinstance(level, int) and name == "waddr":
                level = f"{level:x}"
            self.changes.append((time_ns, name, level))

    def lookup(self, edge_ns, key, valid, expected, key_ns=None, search_low_ns=None, search_ns=None):
        """key and valid at key_ns (5 ns before the edge unless given), search high from
        search_ns (with the key unless given) until search_low_ns (2 ns after the edge unless
        given), clk falling 10 ns after the edge, checked 4 ns after the fall."""
        key_ns = edge_ns - 5.0 if key_ns is None else key_ns
        if search_ns is not None:
            self.set(search_ns, search=1)
        self.set(key_ns, key=key, valid=valid, search=1)
        self.set(edge_ns, clk=1)
        self.set(edge_ns + 2.0 if search_low_ns is None else search_low_ns, search=0)
        self.expect(edge_ns + SAMPLE_AFTER_EDGE_NS, *expected)
        self.set(edge_ns + 10.0, clk=0)

    def expect(self, time_ns, hit, index, multi):
        self.lines.append(f"expect {time_ns:.3f} {hit} {index} {multi}")

    def strike(self, time_ns, entry, bit, charges):
        self.lines.append(f"strike {time_ns:.3f} {entry} {bit} " + " ".join(f"{charges.get(node, 0):g}" for node in "abcd"))

    def write(self, tmp_path):
        timed = []
        levels = dict(self.levels)
        for order, (time_ns, name, level) in enumerate(sorted(self.changes, key=lambda change: change[0])):
            levels[name] = level
            line = (f"pins {time_ns:.3f} {levels['key']} {levels['valid']} {levels['wdata']} {levels['waddr']} "
                    f"{levels['search']} {levels['clk']} {levels['rst_n']} {levels['wen']}")
            if timed and timed[-1][0] == time_ns and timed[-1][2].startswith("pins"):
                timed[-1] = (time_ns, order, line)
            else:
                timed.append((time_ns, order, line))
        timed += [(float(line.split()[1]), len(self.changes) + order, line) for order, line in enumerate(self.lines)]
        path = tmp_path / "case.events"
        path.write_text("\n".join(self.presets + [line for _, _, line in sorted(timed)]) + "\n")
        return f"+events={path}"


TAGS = {entry: 0x1000 * (entry % 8) + 0x111 * entry + 7 for entry in range(16)}


def failed_lookups(output):
    return [int(number) for number in re.findall(r"^FAIL lookup (\d+) ", output, re.M)]


def read_back(pins, start_ns):
    """One lookup of every entry's tag with only that entry valid; lookup n reads entry n - 1."""
    for entry in range(16):
        pins.lookup(start_ns + 20 * entry, TAGS[entry], 1 << entry, (1, entry, 0))


# parameter and boundary files

def test_read_figures_skips_other_lines():
    assert read_figures("x = 1.5\nnoise\ny = abc\nz = -2e-3\n") == {"x": 1.5, "z": -2e-3}


def test_events_merge_pins_and_expectations_in_time_order():
    scenario = "preset 0 1111\n" + "".join(f"preset {entry} {0x2000 + entry:04x}\n" for entry in range(1, 16))
    scenario += "valid ffff\nsearch 0000\nsearch 1111\nsearch 1110\nsearch 1111\n"
    lines = events(Scenario(scenario)).splitlines()
    assert lines[0] == "preset 0 1111"
    times = [float(line.split()[1]) for line in lines if not line.startswith("preset")]
    assert times == sorted(times)
    expects = [line for line in lines if line.startswith("expect")]
    assert [line.split()[2:] for line in expects] == [["0", "0", "0"], ["1", "0", "0"], ["0", "0", "0"], ["1", "0", "0"]]


def test_model_parameters_write_every_block_figure_and_need_each():
    text = model_parameters(BLOCKS)
    assert "capture_output_pj 0.07" in text.splitlines()
    assert not any(line.startswith(("group", "pair")) for line in text.splitlines())
    assert len([line for line in text.splitlines() if not line.startswith("#")]) == len(BLOCK_PARAMETERS) == 22
    for name in ("encoder_ns", "bldrv_leakage_na", "vdd"):
        figures = dict(BLOCKS)
        del figures[name]
        with pytest.raises(CaseError):
            model_parameters(figures)


@pytest.mark.parametrize("change", ["missing", "unknown", "twice", "garbled", "trailing", "negative", "absent file"])
def test_a_bad_parameter_file_is_fatal(tmp_path, change):
    lines = model_parameters(BLOCKS).splitlines()
    if change == "missing":
        lines = [line for line in lines if not line.startswith("tree_leakage_na")]
    elif change == "unknown":
        lines.append("capture_pj 0.3")
    elif change == "twice":
        lines.append("setup_ns 0.2")
    elif change == "garbled":
        lines = [line.replace("xor_fall_ns 0.13", "xor_fall_ns 0.1x3") for line in lines]
    elif change == "trailing":
        lines = [line.replace("vdd 1.8", "vdd 1.8 V") for line in lines]
    elif change == "negative":
        lines = [line.replace("match_pj 0.013", "match_pj -0.013") for line in lines]
    assert lines != model_parameters(BLOCKS).splitlines() or change == "absent file"
    params = "\n".join(lines) + "\n"
    if change == "absent file":
        compile_model(tmp_path)
        result = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+sigtag_params={tmp_path / 'none.txt'}"],
                                capture_output=True, text=True)
        assert result.returncode != 0
        return
    failed, output = run_model(tmp_path, [], params=params)
    assert failed and "sigtag_model:" in output


@pytest.mark.parametrize("change", ["missing boundary", "missing recovery", "missing equal", "twice",
                                    "node of the first group", "first charge off the grid",
                                    "hold above flip", "garbled", "unknown item", "no capture window",
                                    "capture window twice", "capture window upside down",
                                    "capture window negative"])
def test_a_bad_boundary_file_is_fatal(tmp_path, change):
    lines = boundary_lines()
    if change == "missing boundary":
        lines.remove(next(line for line in lines if line.startswith("boundary 1 2 150 a ")))
    elif change == "missing recovery":
        lines.remove("recovery 0 2 1000 2.5")
    elif change == "missing equal":
        lines.remove(next(line for line in lines if line.startswith("equal 1 b d ")))
    elif change == "twice":
        lines.append(next(line for line in lines if line.startswith("boundary 0 1 50 c ")))
    elif change == "node of the first group":
        # state 0, group 1 first: its own node d is not a node of the other group
        lines.append("boundary 0 1 50 d 10 12")
    elif change == "first charge off the grid":
        lines = [line.replace("boundary 0 1 50 c", "boundary 0 1 60 c") for line in lines]
    elif change == "hold above flip":
        lines = [re.sub(r"^(equal 0 a c) 39 40$", r"\1 41 40", line) for line in lines]
        assert "equal 0 a c 41 40" in lines
    elif change == "garbled":
        lines = [line.replace("recovery 1 1 150 1.45", "recovery 1 1 150 1,45") for line in lines]
        assert "recovery 1 1 150 1,45" in lines
    elif change == "unknown item":
        lines.append("group 0 1 -1 0.6")
    elif change == "no capture window":
        lines = [line for line in lines if not line.startswith("capture_window")]
    elif change == "capture window twice":
        lines.append("capture_window 3 0")
    elif change == "capture window upside down":
        lines = [line for line in lines if not line.startswith("capture_window")] + ["capture_window 0.25 2.25"]
    elif change == "capture window negative":
        lines = [line for line in lines if not line.startswith("capture_window")] + ["capture_window 2.25 -0.25"]
    assert lines != boundary_lines()
    failed, output = run_model(tmp_path, [], boundary=lines)
    assert failed and "sigtag_model:" in output


def test_the_boundary_file_alone_runs_untimed_and_says_so_once(tmp_path):
    scenario = (ROOT / "tests/cases/search.txt").read_text()
    (tmp_path / "search.events").write_text(events(Scenario(scenario)))
    figures, output = model_figures(tmp_path, [f"+events={tmp_path / 'search.events'}", "+energy_from_ns=20",
                                               "+energy_to_ns=200"], params=None, boundary=boundary_lines())
    assert output.count("untimed") == 1
    assert figures["lookups"] == 14 and figures["lookup_failures"] == 0
    assert figures["energy_window_pj"] == 0 and figures["leakage_na"] == 0


def test_a_strike_without_a_boundary_file_is_fatal(tmp_path):
    (tmp_path / "strikes.txt").write_text("strike one 0 150 0 0 150 0 0 0 0 0 hold\n")
    failed, output = run_model(tmp_path, [f"+strikes={tmp_path / 'strikes.txt'}"])
    assert failed and "sigtag_boundary" in output


# timing

def test_the_scenarios_of_the_model_bench_keep_the_pin_timing(tmp_path):
    for name in ("search", "energy", "model_path"):
        (tmp_path / f"{name}.events").write_text(events(Scenario((ROOT / f"tests/cases/{name}.txt").read_text())))
        figures, _ = model_figures(tmp_path, [f"+events={tmp_path / f'{name}.events'}"])
        assert figures["lookup_failures"] == 0, name
        assert figures["unknown_lookups"] == 0, name
        assert figures["pin_violations"] == 0, name
        assert figures["write_violations"] == 0, name
        assert figures["setup_violations"] == 0, name


def test_a_lookup_is_timed_as_the_sum_of_its_blocks(tmp_path):
    scenario = "preset 0 1111\n" + "".join(f"preset {entry} {0x2000 + entry:04x}\n" for entry in range(1, 16))
    scenario += "valid ffff\nsearch 0000\nsearch 1111\nsearch 1110\nsearch 1111\n"
    (tmp_path / "case.events").write_text(events(Scenario(scenario)))
    figures, output = model_figures(tmp_path, [f"+events={tmp_path / 'case.events'}"])
    assert figures["lookup_failures"] == 0
    delays = {int(number): float(delay) for number, delay in re.findall(r"^lookup (\d+) delay_ns (\S+)$", output, re.M)}
    settle = BLOCKS["encoder_ns"] + BLOCKS["setup_ns"]
    # 0000 to 1111: keys 0, 4, 8 and 12 rise, entry 0 goes miss to hit
    assert delays[2] == pytest.approx(BLOCKS["sldrv_rise_ns"] + BLOCKS["xor_rise_ns"] + BLOCKS["tree_rise_ns"] + settle, abs=2e-3)
    # 1111 to 1110: key 0 falls, entry 0 goes hit to miss
    assert delays[3] == pytest.approx(BLOCKS["sldrv_fall_ns"] + BLOCKS["xor_fall_ns"] + BLOCKS["tree_fall_ns"] + settle, abs=2e-3)


# strikes

def strike_line(name, state, first, expected, delay=0.0, second=None):
    values = " ".join(f"{first.get(node, 0):g}" for node in "abcd")
    later = " ".join(f"{(second or {}).get(node, 0):g}" for node in "abcd")
    return f"strike {name} {state} {values} {delay:g} {later} {expected}"


def strike_outcomes(tmp_path, cases, boundary=None):
    """{case name: what the model's cell did}, and the bench's figures."""
    (tmp_path / "strikes.txt").write_text("\n".join(cases) + "\n")
    figures, output = model_figures(tmp_path, [f"+strikes={tmp_path / 'strikes.txt'}"], params=None,
                                    boundary=boundary or boundary_lines())
    outcomes = dict(re.findall(r"^strike (\S+): (\S+) as expected$", output, re.M))
    outcomes.update({name: did for name, did in re.findall(r"^FAIL strike (\S+): the model's cell did (.+), expected", output, re.M)})
    assert len(outcomes) == figures["strike_cases"] == len(cases)
    return outcomes, figures


def first_group(state, group, charge):
    return {node: charge for node in MOVABLE[state][group]}


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("group", [1, 2])
def test_a_strike_flips_at_and_holds_below_the_interpolated_boundary(tmp_path, state, group):
    # 575 fC lies halfway between the 150 fC and 1 pC points: 12 fC times the factor on the first
    # node of the other group, 2 fC more on the second
    cases = []
    for position, node in enumerate(MOVABLE[state][3 - group]):
        boundary = 12 * FACTOR[(state, group)] + 2 * position
        charges = first_group(state, group, 575)
        cases.append(strike_line(f"{node}_at", state, {**charges, node: boundary}, "flip"))
        cases.append(strike_line(f"{node}_below", state, {**charges, node: boundary - 0.1}, "hold"))
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes
    assert figures["flips"] == 2


def test_the_boundary_is_held_at_one_picocoulomb_above_it(tmp_path):
    cases = [strike_line("above_at", 0, {"a": 1500, "d": 1500, "c": 8}, "flip"),
             strike_line("above_below", 0, {"a": 1500, "d": 1500, "c": 7.9}, "hold"),
             strike_line("above_b", 0, {"a": 1500, "d": 1500, "b": 9.9}, "hold")]
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_one_group_alone_recovers_and_equal_pairs_flip_at_their_charge(tmp_path):
    cases = [strike_line(f"alone_s{state}_g{group}", state, first_group(state, group, 1500), "hold")
             for state in (0, 1) for group in (1, 2)]
    cases += [strike_line("equal_s0_at", 0, {"a": 40, "c": 40}, "flip"),
              strike_line("equal_s0_below", 0, {"a": 39.9, "c": 39.9}, "hold"),
              strike_line("equal_s1_at", 1, {"b": 44, "d": 44}, "flip"),
              strike_line("equal_s1_below", 1, {"b": 43.9, "d": 43.9}, "hold"),
              # a and b are both group 1 nodes in state 1
              strike_line("same_group_s1", 1, {"a": 44, "b": 44}, "hold")]
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_a_group_below_the_first_point_is_not_taken_as_the_first(tmp_path):
    # with a boundary of 10 fC at 20 fC, the held end point would take 5 fC on c as 20 fC on
    # group 2 and flip the cell under 150 fC on group 1
    def low_boundary(state, group, first, node):
        return 10 if first == 20 else boundary_flip(state, group, first, node)
    cases = [strike_line("small_second", 0, {"a": 150, "d": 150, "c": 5}, "hold"),
             strike_line("first_at_20", 0, {"c": 20, "b": 20, "a": 10}, "flip")]
    outcomes, figures = strike_outcomes(tmp_path, cases, boundary=boundary_lines(low_boundary))
    assert figures["strike_errors"] == 0, outcomes


def test_the_first_charge_is_the_smaller_of_its_group_in_either_order(tmp_path):
    # 575 fC on one movable node of group 1 and 1500 fC on the other: the boundary at 575 fC is
    # 12 fC on c (8 fC at 1 pC), whichever node carries the larger charge
    cases = []
    for big, small in (("a", "d"), ("d", "a")):
        cases.append(strike_line(f"{big}_large_at", 0, {big: 1500, small: 575, "c": 12}, "flip"))
        cases.append(strike_line(f"{big}_large_below", 0, {big: 1500, small: 575, "c": 11.9}, "hold"))
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_one_node_of_a_group_is_left_to_the_equal_pairs(tmp_path):
    # 150 fC on a alone and 30 fC on c: below the equal pair's 40 fC, so the cell holds although
    # 30 fC is far over the 16 fC boundary of a two-node strike of 150 fC
    cases = [strike_line("single_node", 0, {"a": 150, "c": 30}, "hold"),
             strike_line("single_node_s1", 1, {"b": 150, "d": 30}, "hold")]
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_a_recovery_off_the_picosecond_grid_still_ends(tmp_path):
    lines = [line for line in boundary_lines() if not line.startswith("recovery")]
    lines += [f"recovery {state} {group} {charge} {recovery(state, group, charge) + 0.0004:g}"
              for state in (0, 1) for group in (1, 2) for charge in (50, 150, 1000)]
    cases = [strike_line(f"alone_s{state}_g{group}", state, first_group(state, group, 120), "hold")
             for state in (0, 1) for group in (1, 2)]
    outcomes, figures = strike_outcomes(tmp_path, cases, boundary=lines)
    assert figures["strike_errors"] == 0, outcomes


def test_a_zero_boundary_flips_a_cell_struck_on_one_group(tmp_path):
    def weak(state, group, first, node):
        return 0 if (state, group) == (0, 1) and first >= 50 else boundary_flip(state, group, first, node)
    cases = [strike_line("weak_group", 0, first_group(0, 1, 150), "flip"),
             strike_line("other_group", 0, first_group(0, 2, 150), "hold")]
    outcomes, figures = strike_outcomes(tmp_path, cases, boundary=boundary_lines(weak))
    assert figures["strike_errors"] == 0, outcomes


def test_recovery_is_interpolated_between_50_and_150_fc(tmp_path):
    # 100 fC on group 1 of state 0 recovers after 1.0 ns; c at its boundary for a 100 fC first
    # strike (48 fC) flips the cell only while the first strike still counts
    first = first_group(0, 1, 100)
    cases = [strike_line("within", 0, first, "flip", 0.97, {"c": 48}),
             strike_line("after", 0, first, "hold", 1.03, {"c": 48})]
    # state 1, group 2: 1.0 + 0.5 + 0.25 ns
    first = first_group(1, 2, 100)
    boundary = 48 * FACTOR[(1, 2)]
    cases += [strike_line("within_s1", 1, first, "flip", 1.72, {"a": boundary}),
              strike_line("after_s1", 1, first, "hold", 1.78, {"a": boundary})]
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_a_second_strike_during_recovery_flips_or_extends(tmp_path):
    first = first_group(0, 1, 150)
    cases = [
        # 16 fC on c is the boundary of a 150 fC first strike: flips though it comes 0.3 ns later
        strike_line("second_flips", 0, first, "flip", 0.3, {"c": 16}),
        strike_line("second_holds", 0, first, "hold", 0.3, {"c": 15.8}),
        # the earlier charge counts where the second strike is the larger
        strike_line("second_larger", 0, {"c": 16}, "flip", 0.3, first),
    ]
    outcomes, figures = strike_outcomes(tmp_path, cases)
    assert figures["strike_errors"] == 0, outcomes


def test_a_second_strike_extends_the_recovery(tmp_path):
    # 150 fC on group 1 of state 0 recovers after 1.2 ns; 150 fC more at 1.0 ns keeps the cell
    # disturbed until 2.2 ns, so c at 16 fC flips it at 2.1 ns and holds at 2.3 ns
    pins = Pins({0: 0x0000, **{entry: TAGS[entry] for entry in range(1, 16)}})
    pins.strike(30.0, 0, 0, first_group(0, 1, 150))
    pins.strike(31.0, 0, 0, first_group(0, 1, 150))
    pins.strike(32.1, 0, 0, {"c": 16})
    pins.lookup(50.0, 0x0000, 0x0001, (0, 0, 0))
    pins.strike(70.0, 0, 1, first_group(0, 1, 150))
    pins.strike(71.0, 0, 1, first_group(0, 1, 150))
    pins.strike(72.3, 0, 1, {"c": 16})
    pins.lookup(90.0, 0x0001, 0x0001, (1, 0, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)], boundary=boundary_lines())
    assert figures["lookup_failures"] == 0, output
    assert figures["unknown_lookups"] == 0


# a strike just before a sampling edge

HIT_ENTRY, HIT_BIT = 5, 3


def struck_lookup(tmp_path, strike_ns, key=None, charges=None, entry=HIT_ENTRY, bit=HIT_BIT):
    """One lookup of entry 5's tag (or of `key`) captured at 50 ns, its second sample at 60 ns, with
    one strike on a cell; returns what the outputs registered."""
    pins = Pins(TAGS)
    state = TAGS[entry] >> bit & 1
    pins.strike(strike_ns, entry, bit, charges or first_group(state, 1, 150))
    pins.lookup(50.0, TAGS[HIT_ENTRY] if key is None else key, 0xffff, (1, HIT_ENTRY, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)], boundary=boundary_lines())
    found = re.search(r"^FAIL lookup 1 .*: hit (\S+) index (\S+) multi (\S+),", output, re.M)
    return (found.groups() if found else ("1", f"{HIT_ENTRY:04b}", "0")), figures


RIGHT = ("1", f"{HIT_ENTRY:04b}", "0")


def right_or_miss(outputs, right):
    """Whether the outputs leave open only the right result and the miss: every bit is its right
    value or X, or all of them are 0."""
    bits = "".join(outputs)
    return bits == "0" * len(bits) or all(bit in (want, "x") for bit, want in zip(bits, "".join(right)))


@pytest.mark.parametrize("before_ns, inside", [
    # recovered 1.05 ns before the edge, its register inputs 0.52 ns before: out of the window
    (2.5, False),
    # register inputs definite again 0.22 ns before the edge, past their setup, but inside the window
    (2.2, True),
    # disturbed across the edge
    (1.0, True),
    # after the window closes: the glitch arrives after both samples
    (0.1, False),
])
@pytest.mark.parametrize("edge_ns", [50.0, 60.0])
def test_a_strike_inside_the_capture_window_registers_x_never_a_wrong_result(tmp_path, before_ns, inside, edge_ns):
    outputs, figures = struck_lookup(tmp_path, edge_ns - before_ns)
    assert right_or_miss(outputs, RIGHT)
    assert (outputs != RIGHT) == inside
    assert figures["unknown_lookups"] == inside


def test_a_struck_entry_that_misses_cannot_make_a_definite_hit(tmp_path):
    # The key misses every entry; the strike lands on entry 5's cell in bit 3, which alone
    # makes entry 5 miss. Before the rise the outputs read X; before the fall the first sample's
    # definite miss stands.
    key = TAGS[HIT_ENTRY] ^ (1 << HIT_BIT)
    assert all(TAGS[entry] != key for entry in range(16))
    outputs, _ = struck_lookup(tmp_path, 49.0, key=key)
    assert outputs != ("0", "0000", "0") and right_or_miss(outputs, ("0", "0000", "0"))
    # recovered 0.65 ns before the fall, inside the window
    pins = Pins(TAGS)
    pins.strike(57.9, HIT_ENTRY, HIT_BIT, first_group(TAGS[HIT_ENTRY] >> HIT_BIT & 1, 1, 150))
    pins.lookup(50.0, key, 0xffff, (0, 0, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)], boundary=boundary_lines())
    assert figures["lookup_failures"] == 0 and figures["unknown_lookups"] == 0, output
    assert figures["window_samples"] == 1


def test_a_cell_flipped_between_the_samples_gives_a_miss(tmp_path):
    # both groups far above the boundary, 5 ns before the fall: the first sample hit entry 5,
    # the second misses it, and the encoder registers the miss
    state = TAGS[HIT_ENTRY] >> HIT_BIT & 1
    outputs, figures = struck_lookup(tmp_path, 55.0, charges={node: 1000 for node in "abcd"})
    assert outputs == ("0", "0000", "0")
    assert figures["unknown_lookups"] == 0 and figures["window_samples"] == 0
    assert state in (0, 1)


# unknowns

def test_a_lookup_during_recovery_registers_x_and_is_counted(tmp_path):
    pins = Pins(TAGS)
    pins.strike(20.0, 3, 7, first_group(TAGS[3] >> 7 & 1, 2, 150))
    # entry 3 disturbed: a lookup of entry 5's tag has an unknown valid entry below it
    pins.lookup(21.5, TAGS[5], 0xffff, (1, 5, 0), key_ns=10.0)
    # recovered by then
    pins.lookup(50.0, TAGS[5], 0xffff, (1, 5, 0))
    pins.strike(80.0, 3, 7, first_group(TAGS[3] >> 7 & 1, 2, 150))
    # entry 3 sits above entry 1, which hits: only multi_hit is unknown in the first sample
    pins.lookup(81.5, TAGS[1], 0xffff, (1, 1, 0), key_ns=75.0)
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)], boundary=boundary_lines())
    assert failed_lookups(output) == [1, 3]
    # The second sample, 10 ns later, is definite and may disagree with the first, which gives a
    # miss: each output that is 1 in the first sample reads X, each 0 stays 0.
    assert re.search(r"^FAIL lookup 1 .*hit x index xxxx multi x", output, re.M), output
    assert re.search(r"^FAIL lookup 3 .*hit x index 000x multi x", output, re.M), output
    assert figures["unknown_lookups"] == 2 and figures["lookup_failures"] == 2


def lookup_reference(tmp_path, cases):
    """Results of sigtag_model_pkg::lookup for (ematch, valid) pairs given as bit strings."""
    calls = "\n".join(f"        result = lookup(16'b{ematch}, 16'b{valid}); $display(\"%b %b %b\", result.hit, result.index, result.multi);"
                      for ematch, valid in cases)
    bench = tmp_path / "lookup_tb.sv"
    bench.write_text(f"module lookup_tb;\n    import sigtag_model_pkg::*;\n    lookup_t result;\n    initial begin\n{calls}\n    end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "lookup.vvp"), str(ROOT / SOURCES[0]), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "lookup.vvp")], capture_output=True, text=True, check=True)
    return result.stdout.split("\n")[:len(cases)]


def test_an_unknown_match_line_makes_exactly_the_outputs_it_could_change_x(tmp_path):
    cases = [
        ("0000000000100100", "1111111111111111"),   # hits at 2 and 5
        ("000000000010x000", "1111111111111111"),   # hit at 5, unknown at 3 below it
        ("00000000x0100000", "1111111111111111"),   # hit at 5, unknown at 7 above it
        ("0000000000000x00", "1111111111111111"),   # unknown alone
        ("0000000000000x00", "1111111111111011"),   # unknown entry not valid
        ("00000000x0100100", "1111111111111111"),   # two hits and an unknown
        ("0x0000000000x000", "1111111111111111"),   # two unknowns
        ("0000000000100000", "1111111111x11111"),   # hit at 5, its valid flag unknown
        ("0000000000000000", "1111111111111111"),   # miss
    ]
    assert lookup_reference(tmp_path, cases) == [
        "1 0010 1", "1 xxxx x", "1 0101 x", "x xxxx 0", "0 0000 0", "1 0010 1", "x xxxx x", "x xxxx 0",
        "0 0000 0"]


# pin timing

def pin_case(tmp_path, key_ns=None, search_low_ns=None):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0))
    pins.lookup(50.0, TAGS[9], 0xffff, (1, 9, 0), key_ns=key_ns, search_low_ns=search_low_ns, search_ns=45.0)
    pins.lookup(70.0, TAGS[2], 0xffff, (1, 2, 0))
    return model_figures(tmp_path, [pins.write(tmp_path)])


@pytest.mark.parametrize("key_ns, search_low_ns, violations", [
    (None, None, 0),
    (45.0, 52.0, 0),        # at the limits
    (49.0, None, 1),        # key 1 ns before the edge
    (44.0, 51.0, 1),        # search falls 1 ns after the edge
])
def test_key_and_search_set_up_5_ns_before_and_search_held_2_ns_after_the_edge(tmp_path, key_ns, search_low_ns, violations):
    figures, output = pin_case(tmp_path, key_ns, search_low_ns)
    assert figures["pin_violations"] == violations
    assert failed_lookups(output) == ([2] if violations else [])
    assert figures["unknown_lookups"] == violations


def test_a_key_change_1_ns_after_the_edge_makes_the_outputs_x(tmp_path):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0), search_low_ns=40.0)
    pins.set(31.0, key=TAGS[4])
    pins.lookup(70.0, TAGS[2], 0xffff, (1, 2, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    assert figures["pin_violations"] == 1
    assert failed_lookups(output) == [1]
    assert figures["unknown_lookups"] == 1


@pytest.mark.parametrize("changes, violations", [
    ({37.0: {"key": TAGS[4]}}, 1),                  # 7 ns after the rise, past the search hold
    ({39.5: {"valid": 0x7fff}}, 1),
    ({38.0: {"wen": 1}, 44.0: {"wen": 0}}, 1),      # a write of entry 0
    ({40.0: {"key": TAGS[4]}}, 1),                  # with the fall
    ({40.5: {"valid": 0x7fff}}, 1),
    ({41.0: {"key": TAGS[4], "valid": 0x7fff}}, 0), # 1 ns after the fall
])
def test_key_valid_or_a_write_moving_before_the_fall_makes_the_outputs_x(tmp_path, changes, violations):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0))
    for time_ns, levels in changes.items():
        pins.set(time_ns, **levels)
    pins.lookup(70.0, TAGS[2], 0xffff, (1, 2, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    assert figures["pin_violations"] == violations
    assert figures["unknown_lookups"] == violations
    assert failed_lookups(output) == [1] * violations
    if violations:
        assert re.search(r"^FAIL lookup 1 .*hit x index xxxx multi x,", output, re.M), output


@pytest.mark.parametrize("order", ["key = 16'h1004; clk = 1'b0;", "clk = 1'b0; key = 16'h1004;"])
def test_a_key_change_in_the_step_of_the_fall_is_a_violation_in_either_order(tmp_path, order):
    bench = tmp_path / "order_tb.sv"
    bench.write_text(f"""module order_tb;
    logic [15:0] key, valid, wdata;
    logic [3:0] waddr, hit_index;
    logic search, clk, rst_n, wen, hit, multi_hit;
    sigtag_model dut (.*);
    initial begin
        {{key, valid, wdata, waddr, search, clk, rst_n, wen}} = {{16'h0, 16'hffff, 16'h0, 4'h0, 4'b0}};
        for (int entry = 0; entry < 16; entry++) dut.stored[entry] = 16'h1000 + entry;
        #4 rst_n = 1;
        #1 key = 16'h1006; search = 1;
        #5 clk = 1;
        #2 search = 0;
        #8 {order}
        #3 $display("%0d %b %b %b", dut.pin_violations, hit, hit_index, multi_hit);
    end
endmodule
""")
    vvp = tmp_path / "order.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *(str(ROOT / source) for source in SOURCES[:2]), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert result.stdout.splitlines()[-1] == "1 x xxxx x"


def test_the_outputs_move_at_the_fall_and_hold_across_the_next_rise(tmp_path):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0))
    pins.expect(49.0, 1, 6, 0)
    pins.expect(50.5, 1, 6, 0)
    pins.expect(59.9, 1, 6, 0)
    pins.expect(60.1, 1, 9, 0)
    pins.lookup(50.0, TAGS[9], 0xffff, (1, 9, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    assert figures["lookups"] == 6 and figures["lookup_failures"] == 0, output


def test_a_reset_between_the_edges_drops_the_capture(tmp_path):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (0, 0, 0))
    pins.set(34.0, rst_n=0)
    pins.set(36.0, rst_n=1)
    pins.lookup(50.0, TAGS[9], 0xffff, (1, 9, 0))
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    assert figures["lookup_failures"] == 0, output
    assert figures["pin_violations"] == 0 and figures["unknown_lookups"] == 0


def write_case(tmp_path, steps):
    """A write of entry 5 with the given pin steps, then every entry read back."""
    pins = Pins(TAGS)
    for time_ns, levels in steps:
        pins.set(time_ns, **levels)
    read_back(pins, 50.0)
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    return figures, [number - 1 for number in failed_lookups(output)]


def test_a_write_with_good_timing_writes_its_entry(tmp_path):
    new = TAGS[5] ^ 0x0f00
    figures, spoiled = write_case(tmp_path, [(10.0, {"waddr": 5, "wdata": new}), (11.0, {"wen": 1}),
                                             (16.0, {"wen": 0}), (18.0, {"waddr": 0, "wdata": 0})])
    assert figures["write_violations"] == 0
    # entry 5 now holds the new tag, so the read back of its old tag misses
    assert spoiled == [5]
    assert figures["unknown_lookups"] == 0


def test_a_3_ns_wen_pulse_makes_its_entry_x(tmp_path):
    figures, spoiled = write_case(tmp_path, [(10.0, {"waddr": 5, "wdata": 0x1234}), (11.0, {"wen": 1}),
                                             (14.0, {"wen": 0})])
    assert figures["write_violations"] == 1
    assert spoiled == [5]
    assert figures["unknown_lookups"] == 1


def test_waddr_moving_3_to_5_in_the_pulse_makes_1_3_5_and_7_x(tmp_path):
    figures, spoiled = write_case(tmp_path, [(10.0, {"waddr": 3, "wdata": TAGS[3]}), (11.0, {"wen": 1}),
                                             (13.0, {"waddr": 5}), (17.0, {"wen": 0})])
    assert figures["write_violations"] == 1
    assert spoiled == [1, 3, 5, 7]


def test_waddr_set_up_late_opens_old_and_new_entries(tmp_path):
    # 12 to 10 half a nanosecond before wen rises: 8, 10, 12 and 14
    figures, spoiled = write_case(tmp_path, [(8.0, {"waddr": 12, "wdata": TAGS[12]}), (10.5, {"waddr": 10}),
                                             (11.0, {"wen": 1}), (17.0, {"wen": 0})])
    assert figures["write_violations"] == 1
    assert spoiled == [8, 10, 12, 14]


def test_wdata_changing_1_ns_after_wen_falls_makes_the_entry_x(tmp_path):
    figures, spoiled = write_case(tmp_path, [(10.0, {"waddr": 6, "wdata": TAGS[6]}), (11.0, {"wen": 1}),
                                             (17.0, {"wen": 0}), (18.0, {"wdata": 0xffff})])
    assert figures["write_violations"] == 1
    assert spoiled == [6]
    figures, spoiled = write_case(tmp_path, [(10.0, {"waddr": 6, "wdata": TAGS[6]}), (11.0, {"wen": 1}),
                                             (17.0, {"wen": 0}), (19.0, {"wdata": 0xffff})])
    assert figures["write_violations"] == 0
    assert spoiled == []


# energy

def energy_in(tmp_path, pins, window, params=NO_LEAKAGE):
    figures, _ = model_figures(tmp_path, [pins.write(tmp_path), f"+energy_from_ns={window[0]}",
                                          f"+energy_to_ns={window[1]}"], params=params)
    return figures["energy_window_pj"]


def test_an_edge_out_of_x_costs_nothing_and_a_toggle_one_column(tmp_path):
    # no entry holds a value, so no match node moves
    pins = Pins()
    pins.set(10.0, key="xxxx")
    pins.set(20.0, key=0x00ff)
    pins.set(30.0, key=0x0f0f)
    assert energy_in(tmp_path, pins, (15, 25)) == 0
    assert energy_in(tmp_path, pins, (25, 35)) == pytest.approx(8 * NO_LEAKAGE["column_pj"], abs=1e-4)


def test_nothing_is_counted_before_reset_is_released(tmp_path):
    pins = Pins()
    pins.changes = []
    pins.set(10.0, key=0x00ff)
    pins.set(20.0, rst_n=1)
    pins.set(30.0, key=0x0000)
    assert energy_in(tmp_path, pins, (0, 25)) == 0
    assert energy_in(tmp_path, pins, (0, 35)) == pytest.approx(8 * NO_LEAKAGE["column_pj"], abs=1e-4)


def test_a_match_node_toggle_costs_the_tree_and_an_ematch_toggle_more(tmp_path):
    pins = Pins({0: 0x0000})
    pins.set(10.0, key=0x0001)    # entry 0: bit 0 leaves the match, ematch falls
    pins.set(20.0, key=0x0003)    # bit 1 leaves too, ematch stays low
    column, match, ematch = NO_LEAKAGE["column_pj"], NO_LEAKAGE["match_pj"], NO_LEAKAGE["ematch_pj"]
    assert energy_in(tmp_path, pins, (8, 18)) == pytest.approx(column + match + ematch, abs=1e-4)
    assert energy_in(tmp_path, pins, (18, 28)) == pytest.approx(column + match, abs=1e-4)


def test_a_capture_costs_the_clock_and_each_output_that_moves(tmp_path):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[0], 0xffff, (1, 0, 0))
    pins.lookup(50.0, TAGS[3], 0xffff, (1, 3, 0))     # index 0000 to 0011: two outputs
    pins.lookup(70.0, TAGS[3], 0xffff, (1, 3, 0))     # nothing moves
    pins.set(85.0, clk=1)                             # an idle clock
    pins.set(95.0, clk=0)
    clock, output = NO_LEAKAGE["capture_clock_pj"], NO_LEAKAGE["capture_output_pj"]
    # the clock is spent at the rise and the outputs at the fall
    assert energy_in(tmp_path, pins, (49.5, 50.5)) == pytest.approx(clock, abs=1e-4)
    assert energy_in(tmp_path, pins, (59.5, 60.5)) == pytest.approx(2 * output, abs=1e-4)
    assert energy_in(tmp_path, pins, (69.5, 70.5)) == pytest.approx(clock, abs=1e-4)
    assert energy_in(tmp_path, pins, (79.5, 80.5)) == 0
    assert energy_in(tmp_path, pins, (84.5, 85.5)) == pytest.approx(NO_LEAKAGE["idle_clock_pj"], abs=1e-4)


def test_a_write_costs_its_energy(tmp_path):
    pins = Pins(TAGS)
    pins.set(10.0, waddr=5, wdata=TAGS[5])
    pins.set(11.0, wen=1)
    pins.set(17.0, wen=0)
    assert energy_in(tmp_path, pins, (10.5, 11.5)) == pytest.approx(NO_LEAKAGE["write_pj"], abs=1e-4)


def test_leakage_adds_the_periphery_to_the_array(tmp_path):
    pins = Pins()
    pins.set(300.0, key=0)
    figures, _ = model_figures(tmp_path, [pins.write(tmp_path), "+energy_from_ns=100", "+energy_to_ns=300"])
    current = (256 * BLOCKS["cell_leakage_na"] + 16 * (BLOCKS["sldrv_leakage_na"] + BLOCKS["bldrv_leakage_na"]
               + BLOCKS["tree_leakage_na"]) + BLOCKS["decoder_leakage_na"] + BLOCKS["encoder_leakage_na"])
    assert figures["leakage_na"] == pytest.approx(current, abs=1e-3)
    # the leakage deck's array supply holds the cells and the trees alone: 69.12 + 0.8 nA
    assert figures["array_leakage_na"] == pytest.approx(69.92, abs=1e-3)
    # 200 ns at 1.8 V
    assert figures["energy_window_pj"] == pytest.approx(current * 1e-9 * 1.8 * 200e-9 * 1e12, abs=1e-4)


def test_register_inputs_settling_inside_setup_register_x(tmp_path):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0))
    # the register inputs settle 1.48 ns after the key, 3.52 ns before the edge
    for setup_ns, violations in ((3.45, 0), (3.6, 1)):
        figures, output = model_figures(tmp_path, [pins.write(tmp_path)], params={**BLOCKS, "setup_ns": setup_ns})
        assert figures["setup_violations"] == violations
        assert figures["unknown_lookups"] == violations


@pytest.mark.parametrize("low_before_ns, violations", [(5.0, 0), (4.0, 1), (0.5, 1)])
def test_search_falling_within_its_setup_before_an_edge_makes_the_outputs_x(tmp_path, low_before_ns, violations):
    pins = Pins(TAGS)
    pins.lookup(30.0, TAGS[6], 0xffff, (1, 6, 0))
    # search rises again and falls before the next edge, which then must not capture
    pins.set(41.0, search=1)
    pins.set(50.0 - low_before_ns, search=0)
    pins.set(50.0, clk=1)
    pins.set(60.0, clk=0)
    pins.expect(63.0, 1, 6, 0)
    figures, output = model_figures(tmp_path, [pins.write(tmp_path)])
    assert figures["pin_violations"] == violations, output
    assert figures["unknown_lookups"] == violations
    if violations:
        assert re.search(r"^FAIL lookup 2 .*hit x index xxxx multi x,", output, re.M), output
    else:
        assert figures["lookup_failures"] == 0, output
