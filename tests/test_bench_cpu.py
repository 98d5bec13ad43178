"""Run times of the benches, from the rusage records of their runs."""

import bench_cpu

RECORD = """Total elapsed time (seconds) = {seconds} \nTotal iterations = 10
Transient timepoints = {points}
"""


def run(folder, bench, name, seconds=None, points=100, text=None):
    path = folder / bench / name
    path.mkdir(parents=True)
    if text is not None:
        (path / "rusage.txt").write_text(text)
    elif seconds is not None:
        (path / "rusage.txt").write_text(RECORD.format(seconds=seconds, points=points))


def test_runs_add_up_per_bench(tmp_path, capsys):
    run(tmp_path, "macro", "tt", 400.5, 2000)
    run(tmp_path, "macro", "ss", 20.25, 300)
    run(tmp_path, "seu", "tt", 12.0, 50)
    times = bench_cpu.bench_times(tmp_path)
    assert times["macro"] == (2, 420.75, 2300, [])
    assert times["seu"] == (1, 12.0, 50, [])
    assert bench_cpu.main([str(tmp_path)]) == 0
    assert "432.8" in capsys.readouterr().out


def test_missing_and_garbled_records_are_listed_not_zero(tmp_path, capsys):
    run(tmp_path, "write", "ss_sample_1", 7.0)
    run(tmp_path, "write", "ss_sample_2")
    run(tmp_path, "write", "ss_sample_3", text="Total elapsed time (seconds) = soon\n")
    runs, seconds, _, unrecorded = bench_cpu.bench_times(tmp_path)["write"]
    assert (runs, seconds) == (3, 7.0)
    assert unrecorded == ["ss_sample_2", "ss_sample_3"]
    bench_cpu.main([str(tmp_path)])
    assert "2 run(s) left no CPU record" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path / "absent")]) == 1
