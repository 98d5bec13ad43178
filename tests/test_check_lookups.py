import subprocess
import sys

import pytest

from conftest import ROOT
from wavegen import ramp, write

VDD = 1.8
OUTPUTS = ("hit", "hit_index3", "hit_index2", "hit_index1", "hit_index0", "multi_hit")


def outputs_after(edges):
    """Registered outputs that take each (edge_s, hit, index, multi) at its edge plus 0.5 ns."""
    signals = {}
    for name in OUTPUTS:
        points = [(0, 0)]
        for edge, hit, index, multi in edges:
            bit = {"hit": hit, "multi_hit": multi}.get(name)
            if bit is None:
                bit = index >> int(name[-1]) & 1
            level = VDD * bit
            points += [(edge + 0.4e-9, points[-1][1]), (edge + 0.6e-9, level)]
        signals[name] = ramp(points)
    return signals


def run(tmp_path, expected_text, signals, stop_s=40e-9):
    expected = tmp_path / "case.expect"
    expected.write_text(expected_text)
    waves = tmp_path / "outputs.txt"
    if signals is not None:
        write(waves, signals, stop_s, step_s=50e-12)
    return subprocess.run([sys.executable, str(ROOT / "tools/check_lookups.py"), str(expected),
                           "--waves", str(waves), "--vdd", str(VDD)],
                          capture_output=True, text=True)


EXPECTED = "18 1 5 0 0040 1\n38 1 10 1 1234 2\n"


def test_all_right(tmp_path):
    result = run(tmp_path, EXPECTED, outputs_after([(10e-9, 1, 5, 0), (30e-9, 1, 10, 1)]))
    assert result.returncode == 0
    assert result.stdout.strip() == "correct_searches = 2"


def test_one_wrong_index_bit(tmp_path):
    result = run(tmp_path, EXPECTED, outputs_after([(10e-9, 1, 5, 0), (30e-9, 1, 11, 1)]))
    assert result.stdout.strip() == "correct_searches = 1"


def test_swapped_lookups(tmp_path):
    result = run(tmp_path, EXPECTED, outputs_after([(10e-9, 1, 10, 1), (30e-9, 1, 5, 0)]))
    assert result.stdout.strip() == "correct_searches = 0"


def test_late_output_is_wrong(tmp_path):
    # an output still moving at the sample time reads between the rails
    result = run(tmp_path, "10.5 1 5 0 0040 1\n", outputs_after([(10e-9, 1, 5, 0)]), stop_s=20e-9)
    assert result.stdout.strip() == "correct_searches = 0"


@pytest.mark.parametrize("expected_text", ["", "18 1 5\n", "18 1 16 0 0040 1\n", "18 x 5 0 0040 1\n"])
def test_garbled_expected_fails(tmp_path, expected_text):
    result = run(tmp_path, expected_text, outputs_after([(10e-9, 1, 5, 0)]))
    assert result.returncode != 0
    assert "correct_searches" not in result.stdout


def test_missing_waves_fail(tmp_path):
    result = run(tmp_path, EXPECTED, None)
    assert result.returncode != 0


def test_sample_outside_run_fails(tmp_path):
    result = run(tmp_path, "80 1 5 0 0040 1\n", outputs_after([(10e-9, 1, 5, 0)]))
    assert result.returncode != 0
