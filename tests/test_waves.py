import pytest

from waves import WaveError, crossings, read_waves, value_at
from wavegen import ramp, write


def test_crossings_known_answer(tmp_path):
    path = tmp_path / "w.txt"
    write(path, {"x": ramp([(0, 0), (1e-9, 0), (2e-9, 1.8), (3e-9, 1.8), (3.5e-9, 0)])}, 4e-9)
    columns = read_waves(path, ("x",))
    found = crossings(columns, "x", 0.9, 0, 4e-9)
    assert [sense for _, sense in found] == [1, -1]
    assert found[0][0] == pytest.approx(1.5e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(3.25e-9, abs=1e-12)
    assert value_at(columns, "x", 1.25e-9) == pytest.approx(0.45, abs=1e-3)


def test_crossings_window(tmp_path):
    path = tmp_path / "w.txt"
    write(path, {"x": ramp([(0, 0), (1e-9, 0), (2e-9, 1.8)])}, 3e-9)
    columns = read_waves(path)
    assert crossings(columns, "x", 0.9, 2e-9, 3e-9) == []


@pytest.mark.parametrize("text", ["", "volts x\n0 1\n1 2\n", "time x\n0 1\n1 oops\n",
                                  "time x\n0 1\n1\n", "time x\n1 0\n0 1\n", "time x x\n0 0 0\n1 1 1\n",
                                  "time x time\n0 0 0\n1 1 2\n", "time time x time\n0 0 0 0\n1 1 1 1\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_waves(path)


def test_missing_column_and_file_fail(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time x\n0 0\n1 1\n")
    with pytest.raises(WaveError):
        read_waves(path, ("y",))
    with pytest.raises(OSError):
        read_waves(tmp_path / "none.txt")


def test_value_outside_run_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time x\n0 0\n1e-9 1\n")
    with pytest.raises(WaveError):
        value_at(read_waves(path), "x", 2e-9)


def test_repeated_time_column_is_read_once(tmp_path):
    # wrdata's 'all' writes the time scale again as a vector
    path = tmp_path / "w.txt"
    path.write_text("time x time y\n0 0 0 5\n1e-9 1 1e-9 6\n")
    columns = read_waves(path, ("x", "y"))
    assert sorted(columns) == ["time", "x", "y"]
    assert columns["y"] == [5.0, 6.0]
