import subprocess
import sys

from conftest import ROOT
from wavegen import ramp, write

VDD = 1.8
CLOCK_EDGE = 8e-9


def step(time, rising=True):
    low, high = (0, VDD) if rising else (VDD, 0)
    return ramp([(0, low), (time - 0.05e-9, low), (time + 0.05e-9, high)])


def flat(level):
    return ramp([(0, level)])


def sweep_files(tmp_path, setup=0.1e-9):
    signals = {"setup_clk0": step(CLOCK_EDGE)}
    lines = []
    for direction in ("rise", "fall"):
        for number, lead in enumerate((0.0, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9)):
            name = f"{direction}{number}"
            rising = direction == "rise"
            signals[f"setup_d_{name}"] = step(CLOCK_EDGE - lead, rising)
            signals[f"setup_q_{name}"] = (step(CLOCK_EDGE + 0.3e-9, rising) if lead >= setup
                                          else flat(0 if rising else VDD))
            lines.append(f"{name} {direction} setup_clk0 {CLOCK_EDGE * 1e9}")
    write(tmp_path / "sweep_waves.txt", signals, 12e-9, step_s=10e-12)
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")


def path_files(tmp_path):
    # lookup 1 hits at index 15 1.2 ns after its key edge; lookup 2 moves nothing
    signals = {f"key{bit}": flat(0) for bit in range(16)}
    signals["key0"] = step(5e-9)
    signals["hit_next"] = step(6.2e-9)
    for bit in range(4):
        signals[f"index_next{bit}"] = step(6.0e-9)
    signals["multi_next"] = flat(0)
    write(tmp_path / "path_waves.txt", signals, 40e-9, step_s=10e-12)
    (tmp_path / "path.expect").write_text("23 1 15 0 0001 1\n43 1 15 0 0001 2\n")


def run(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "tools/path_delay.py"),
                           str(tmp_path / "path.expect"), str(tmp_path / "sweep.txt"),
                           str(tmp_path / "path_waves.txt"), str(tmp_path / "sweep_waves.txt"),
                           "--vdd", str(VDD)], capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_lookup_delay_adds_setup(tmp_path):
    sweep_files(tmp_path)
    path_files(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert float(found["path_setup_ns"]) == 0.1
    assert abs(float(found["path_lookup1_ns"]) - 1.3) < 0.002
    assert "path_lookup2_ns" not in found
    assert found["path_delay_ns"] == found["path_lookup1_ns"]
    assert found["measure_failures"] == "0"


def test_wrong_result_is_a_failure(tmp_path):
    sweep_files(tmp_path)
    path_files(tmp_path)
    (tmp_path / "path.expect").write_text("23 1 14 0 0001 1\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"measure_failures": "1"}
