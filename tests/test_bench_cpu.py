"""Run times of the benches, from the rusage records of their runs."""

import bench_cpu

RECORD = """Total elapsed time (seconds) = {seconds} \nTotal iterations = 10
Maximum ngspice program size = {size} MB.
Transient timepoints = {points}
"""


def run(folder, bench, name, seconds=None, points=100, text=None, size=500.0):
    path = folder / bench / name
    path.mkdir(parents=True)
    if text is not None:
        (path / "rusage.txt").write_text(text)
    elif seconds is not None:
        (path / "rusage.txt").write_text(RECORD.format(seconds=seconds, points=points, size=size))


def test_runs_add_up_per_bench(tmp_path, capsys):
    run(tmp_path, "macro", "tt", 400.5, 2000, size=5713.2)
    run(tmp_path, "macro", "ss", 20.25, 300, size=5698.0)
    run(tmp_path, "seu", "tt", 12.0, 50, size=431.0)
    times = bench_cpu.bench_times(tmp_path)
    assert times["macro"] == (2, 420.75, 2300, 5713.2, [])
    assert times["seu"] == (1, 12.0, 50, 431.0, [])
    assert bench_cpu.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "432.8" in out
    assert "5713" in out


def test_peak_is_the_largest_in_either_order(tmp_path):
    run(tmp_path, "search", "ff", 10.0, size=200.0)
    run(tmp_path, "search", "tt", 10.0, size=6100.0)
    run(tmp_path, "search", "zz", 10.0, size=300.0)
    assert bench_cpu.bench_times(tmp_path)["search"][3] == 6100.0


def test_a_record_without_size_leaves_the_peak_unknown(tmp_path):
    run(tmp_path, "model", "tt", text="Total elapsed time (seconds) = 80.0\n")
    assert bench_cpu.bench_times(tmp_path)["model"][3] is None


def test_missing_and_garbled_records_are_listed_not_zero(tmp_path, capsys):
    run(tmp_path, "write", "ss_sample_1", 7.0)
    run(tmp_path, "write", "ss_sample_2")
    run(tmp_path, "write", "ss_sample_3", text="Total elapsed time (seconds) = soon\n")
    runs, seconds, _, _, unrecorded = bench_cpu.bench_times(tmp_path)["write"]
    assert (runs, seconds) == (3, 7.0)
    assert unrecorded == ["ss_sample_2", "ss_sample_3"]
    bench_cpu.main([str(tmp_path)])
    assert "2 run(s) left no CPU record" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path / "absent")]) == 1
