"""tonpump.runtimes: run times summed by bench from a signoff run folder's file times."""
import os

from tonpump import runtimes


def _run(folder, start, end):
    os.makedirs(folder)
    for name, t in (("run.sp", start), ("run.log", end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def test_sums_runs_by_bench(tmp_path):
    root = tmp_path / "tonpump"
    _run(root / "spec" / "setpoint" / "typ_code_0", 1000, 1600)
    _run(root / "spec" / "setpoint" / "fast_code_7", 1000, 1300)
    _run(root / "spec" / "pump" / "slow", 1000, 1060)
    times = runtimes.bench_times(str(root))
    assert sorted(times[("tonpump", "setpoint")]) == [300, 600]
    assert times[("tonpump", "pump")] == [60]


def test_missing_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "none")]) == 1
