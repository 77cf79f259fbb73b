"""tonpump.runtimes: run times summed by bench from a signoff run folder's file times."""
import os

from tonpump import runtimes


def _run(folder, start, end, start_file="run.log.cmd", end_file="run.log"):
    os.makedirs(folder)
    files = [(start_file, start), (end_file, end)]
    if start_file == "run.log.cmd":
        files.append(("run.sp", start))
    for name, t in files:
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (t, t))


def test_sums_runs_by_bench(tmp_path):
    root = tmp_path / "tonpump"
    _run(root / "spec" / "setpoint" / "typ_code_0", 1000, 1600)
    _run(root / "spec" / "setpoint" / "fast_code_7", 1000, 1300)
    _run(root / "spec" / "pump" / "slow", 1000, 1060)
    # a fault's own log at its top is no run; its reruns below are
    _run(root / "faults" / "dac_bottom_segment", 900, 1200, "run.log.cmd", "run.log")
    os.remove(root / "faults" / "dac_bottom_segment" / "run.sp")
    _run(root / "faults" / "dac_bottom_segment" / "run" / "spec" / "modelfit" / "typ", 1000, 1090,
         "command.log.cmd", "command.log")
    times = runtimes.bench_times(str(root))
    assert sorted(times[("tonpump", "setpoint")]) == [300, 600]
    assert times[("tonpump", "pump")] == [60]
    assert times[("tonpump", "faults:modelfit")] == [90]


def test_command_benches_count_to_their_last_write(tmp_path):
    # a command bench's folder: command.log.cmd at its start, decks and logs in subfolders later
    root = tmp_path / "tonpump"
    folder = root / "spec" / "model" / "typ"
    _run(folder, 1000, 1100, "command.log.cmd", "command.log")
    inner = folder / "model_macro"
    os.makedirs(inner)
    path = inner / "run.log"
    open(path, "w").close()
    os.utime(path, (1400, 1400))
    assert runtimes.bench_times(str(root))[("tonpump", "model")] == [400]


def test_over_budget_is_printed(tmp_path, capsys):
    root = tmp_path / "tonpump"
    _run(root / "spec" / "setpoint" / "slow_code_7", 0, 21 * 60)
    assert runtimes.main([str(root)]) == 0
    assert "over the CI budget" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "none")]) == 1


def test_empty_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path)]) == 1
