"""Cases for tonpump/measure.py: each waveform is made here, with its answer worked out by hand."""

from __future__ import annotations

import subprocess
import sys

import numpy as np
import pytest

from tests.cases.waveforms import clock, time_axis, write_raw
from tonpump import measure
from tonpump.measure import MeasureError

VDD = 1.2
T_CLK = 100e-9


# ---------------------------------------------------------------------------------- the specification's four


def test_ramp_has_its_known_crossing_time():
    # 0 to 1.2 V between 1 us and 2 us: 0.6 V is crossed at 1.5 us; the falling ramp back at 3.5 us.
    t = time_axis(5e-6, 7e-9)
    v = np.interp(t, [0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6], [0, 0, 1.2, 1.2, 0, 0])
    rise = measure.crossings(t, v, 0.6, rising=True)
    fall = measure.crossings(t, v, 0.6, rising=False)
    assert rise == pytest.approx([1.5e-6], abs=1e-12)
    assert fall == pytest.approx([3.5e-6], abs=1e-12)


def test_ramp_wake_time_is_its_known_band_entry():
    # PD falls at 1 us; VOUT ramps 1.2 -> 2.0 V at 0.1 V/us until 9 us, then holds to 25 us; the pump runs
    # without a break (PHI1 is a square sampled every 5 ns that jumps between 45 and 50 ns of each cycle, so
    # its interpolated rise is at 47.5 ns + k x 100 ns). The 2 % band of 2.0 V starts at 1.96 V, reached at
    # 8.6 us; a cycle [s, s + 100 ns] averages VOUT(s + 50 ns), so the first cycle whose average is in the band
    # is the first with s >= 8.55 us, which starts at 8.6475 us: t_wake = 7.6475 us.
    t = time_axis(25e-6, 5e-9)
    vout = np.interp(t, [0, 1e-6, 9e-6, 25e-6], [1.2, 1.2, 2.0, 2.0])
    phi1 = clock(t, T_CLK, VDD, delay=50e-9)
    rises = measure.crossings(t, phi1, VDD / 2)
    starts = measure.regulation_cycles(rises, T_CLK)
    t_wake, final = measure.wake_time(t, vout, starts, 1e-6)
    assert final == pytest.approx(2.0, abs=1e-9)
    assert t_wake == pytest.approx(7.6475e-6, abs=1e-9)


def test_square_wave_has_its_known_peak_to_peak():
    # 2.0 V +- 35 mV square wave, one period a cycle: 70 mV peak to peak.
    t = time_axis(3e-6, 2e-9)
    vout = 2.0 + np.where(np.mod(t, 200e-9) < 100e-9, 0.035, -0.035)
    starts = np.arange(0, 3e-6 + 1e-12, 200e-9)
    window = measure.whole_cycles(starts, 0.0, 3e-6)
    assert measure.ripple_pp(t, vout, window) == pytest.approx(0.070, abs=1e-12)


@pytest.mark.parametrize("order", [("typ", "slow", "fast"), ("fast", "slow", "typ")])
def test_worst_corner_pick_fed_unequal_values_in_both_orders(order):
    values = {"typ": 2.201, "slow": 2.130, "fast": 2.262}
    ordered = {name: values[name] for name in order}
    # margins to 2.112 .. 2.288: typ 0.087, slow 0.018, fast 0.026 -> slow
    assert measure.worst_corner(ordered, lo=2.112, hi=2.288) == ("slow", 2.130)
    ripple = {"typ": 31.0, "slow": 18.0, "fast": 57.0}
    ordered = {name: ripple[name] for name in order}
    assert measure.worst_corner(ordered, hi=100.0) == ("fast", 57.0)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "setpoint.raw"
    t = time_axis(2e-6, 1e-9)
    write_raw(path, {"time": t, "vout": np.full_like(t, 2.0)})
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 4000])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(str(path))


# ---------------------------------------------------------------------------------- more that a user expects


def test_truncated_raw_file_makes_the_command_exit_non_zero(tmp_path):
    path = tmp_path / "setpoint.raw"
    t = time_axis(2e-6, 1e-9)
    write_raw(path, {"time": t, "vout": np.full_like(t, 2.0)})
    path.write_bytes(path.read_bytes()[:-100])
    done = subprocess.run(
        [sys.executable, "-m", "tonpump.measure", "setpoint", str(path)], capture_output=True, text=True
    )
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert "vavg" not in done.stdout


def test_ascii_raw_reads_as_binary(tmp_path):
    t = time_axis(1e-6, 10e-9)
    vectors = {"time": t, "vout": 2.0 + 0.01 * np.sin(t * 1e7), "ivdd": -1e-5 * np.ones_like(t)}
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    a, b = measure.read_raw(str(tmp_path / "a.raw")), measure.read_raw(str(tmp_path / "b.raw"))
    for name in vectors:
        assert np.allclose(a[name], b[name], rtol=1e-12, atol=0)


def test_ascii_raw_cut_short_fails(tmp_path):
    t = time_axis(1e-6, 10e-9)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": t, "vout": np.ones_like(t)}, binary=False)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(str(path))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_raw(str(tmp_path / "absent.raw"))


def test_missing_node_fails(tmp_path):
    t = time_axis(1e-6, 10e-9)
    write_raw(tmp_path / "s.raw", {"time": t, "vout": np.ones_like(t)})
    raw = measure.read_raw(str(tmp_path / "s.raw"))
    with pytest.raises(MeasureError, match="phi1 is not in the raw file"):
        raw["phi1"]


def test_bursts_are_grouped_into_regulation_cycles():
    rises = np.array([0.05, 0.15, 0.25, 1.05, 1.15, 2.05, 3.55]) * 1e-6
    assert measure.regulation_cycles(rises, T_CLK) == pytest.approx(np.array([0.05, 1.05, 2.05, 3.55]) * 1e-6)


def test_unbroken_pumping_is_cycled_per_clock():
    rises = 0.05e-6 + np.arange(20) * T_CLK
    assert measure.regulation_cycles(rises, T_CLK) == pytest.approx(rises)


def test_too_few_cycles_fail():
    # six boundaries hold five whole cycles, one short of the six a window needs; seven hold six
    starts = np.arange(6) * 1e-6
    with pytest.raises(MeasureError, match="at least 6"):
        measure.whole_cycles(starts, 0.0, 10e-6)
    assert measure.whole_cycles(np.arange(7) * 1e-6, 0.0, 10e-6).n == 6


def test_sawtooth_set_point_is_its_mean():
    # A burst every 1 us lifts VOUT by 40 mV, which then droops linearly by 40 mV: mean = 2.000 + 0.020 V.
    t = time_axis(20e-6, 1e-9)
    vout = 2.0 + 0.040 * (1.0 - np.mod(t, 1e-6) / 1e-6)
    starts = np.arange(0, 20e-6 + 1e-12, 1e-6)
    window = measure.whole_cycles(starts, 2e-6, 20e-6)
    assert window.n == 18
    # the drop between two 1 ns samples adds 40 mV x 1 ns / 2 / 1 us = 20 uV to the trapezoid mean
    assert measure.setpoint(t, vout, window) == pytest.approx(2.020 + 20e-6, abs=2e-6)
    assert measure.ripple_pp(t, vout, window) == pytest.approx(0.040, abs=1e-4)


def test_unsettled_window_fails():
    # A drift of 1 mV/us: the halves of a 16 us window differ by 8 mV.
    t = time_axis(20e-6, 2e-9)
    vout = 2.0 + 1e3 * t  # 1e3 V/s = 1 mV/us
    starts = np.arange(0, 20e-6 + 1e-12, 1e-6)
    window = measure.whole_cycles(starts, 4e-6, 20e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.setpoint(t, vout, window)


def test_settled_two_pattern_cycle_is_not_a_drift():
    # A settled loop mixing two cycle patterns (as at fast, code 1.5 V): eight 5 us cycles at 1.523 V and two
    # 2.6 us cycles at 1.509 V, both short ones in the second half. The halves' means differ by 3.6 mV
    # (1.523 against (15 x 1.523 + 5.2 x 1.509) / 20.2 = 1.51937 V), their medians by nothing: settled.
    # vavg = (40 x 1.523 + 5.2 x 1.509) / 45.2 = 1.521389 V.
    lengths = [5e-6] * 5 + [5e-6, 2.6e-6, 5e-6, 2.6e-6, 5e-6]
    levels = [1.523] * 5 + [1.523, 1.509, 1.523, 1.509, 1.523]
    starts = np.concatenate(([0.0], np.cumsum(lengths)))
    t = time_axis(float(starts[-1]), 1e-9)
    vout = np.array(levels)[np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(levels) - 1)]
    window = measure.whole_cycles(starts, 0.0, float(starts[-1]))
    assert window.n == 10
    assert measure.setpoint(t, vout, window) == pytest.approx(1.521389, abs=1e-5)


def test_wake_time_fails_when_never_settled():
    t = time_axis(25e-6, 5e-9)
    vout = 1.2 + 0.04e6 * t  # still climbing at the end
    starts = 50e-9 + np.arange(240) * T_CLK
    with pytest.raises(MeasureError, match="not settled"):
        measure.wake_time(t, vout, starts, 1e-6)


def test_worst_corner_refuses_nan_and_empty():
    with pytest.raises(MeasureError):
        measure.worst_corner({}, hi=1.0)
    with pytest.raises(MeasureError):
        measure.worst_corner({"typ": float("nan")}, hi=1.0)


def test_setpoint_bench_end_to_end(tmp_path, monkeypatch):
    # READY at 5 us; a pump cycle (PHI1 high 50 ns) every 1 us from 0.55 us; VOUT a 2.1 V + 40 mV sawtooth that
    # restarts at each PHI1 rise; VDD draws 10 uA, the load 1 uA; the cells' run draws 0.5 uA. Expected: vavg
    # 2.120 V, ripple 40 mV, idd 10.5 uA, efficiency 2.120 x 1 / (1.2 x 10.5) = 16.83 %.
    t = time_axis(20e-6, 1e-9)
    clk = clock(t, T_CLK, VDD, delay=0.0)
    phase = np.mod(t - 0.55e-6, 1e-6)
    phi1 = np.where((t >= 0.55e-6) & (phase < 50e-9), VDD, 0.0)
    vout = 2.1 + 0.040 * (1.0 - phase / 1e-6)
    vectors = {
        "time": t,
        "vout": vout,
        "clk": clk,
        "phi1": phi1,
        "ready": np.where(t > 5e-6, VDD, 0.0),
        "ivdd": np.full_like(t, 10e-6),
        "iload": np.full_like(t, 1e-6),
    }
    write_raw(tmp_path / "setpoint.raw", vectors)
    # the cells' own run: READY at 6 us, 5 uA while clocked, 0.5 uA once gated, ending 2 us after READY
    t_cells = time_axis(8e-6, 7e-9)
    cells = {"time": t_cells, "ready": np.where(t_cells > 6e-6, VDD, 0.0),
             "iseq": np.where(t_cells > 6.2e-6, 0.5e-6, 5e-6)}
    write_raw(tmp_path / "setpoint_cells.raw", cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    figures = measure.bench_setpoint(
        measure.read_raw(str(tmp_path / "setpoint.raw")), VDD, measure.read_raw(str(tmp_path / "setpoint_cells.raw"))
    )
    assert figures["vavg"] == pytest.approx(2.120, abs=1e-4)
    assert figures["ripple_pp"] == pytest.approx(40.0, abs=0.1)
    assert figures["idd"] == pytest.approx(10.5, rel=1e-6)
    assert figures["idd_cells"] == pytest.approx(0.5, rel=1e-6)
    assert figures["efficiency"] == pytest.approx(100 * 2.120 * 1e-6 / (1.2 * 10.5e-6), rel=1e-3)
    assert figures["cycles"] >= measure.MIN_CYCLES

    # the command: at the cells' code their run is required, never read as zero
    assert measure.main(["measure", "setpoint"]) == 0
    (tmp_path / "setpoint_cells.raw").unlink()
    assert measure.main(["measure", "setpoint"]) == 1
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    assert measure.main(["measure", "setpoint"]) == 0


def test_setpoint_bank_one_leaves_the_cells_out(tmp_path, monkeypatch, capsys):
    # At the cells' code with BANK = 1 the deck runs no cells: the command needs no cells' run and the supply
    # current is the macro's alone. VOUT a 2.1 V + 40 mV sawtooth restarting at each PHI1 rise (every 2 us from
    # 0.55 us), READY at 5 us, VDD drawing 12 uA: idd 12 uA, vavg 2.120 V, no idd_cells.
    t = time_axis(24e-6, 2e-9)
    phase = np.mod(t - 0.55e-6, 2e-6)
    vectors = {
        "time": t,
        "vout": 2.1 + 0.040 * (1.0 - phase / 2e-6),
        "clk": clock(t, T_CLK, VDD, delay=0.0),
        "phi1": np.where((t >= 0.55e-6) & (phase < 50e-9), VDD, 0.0),
        "ready": np.where(t > 5e-6, VDD, 0.0),
        "ivdd": np.full_like(t, 12e-6),
        "iload": np.full_like(t, 1e-6),
    }
    write_raw(tmp_path / "setpoint.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CODE", "5")
    monkeypatch.setenv("SIGNOFF_BANK", "1")
    assert measure.main(["measure", "setpoint"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd"]) == pytest.approx(12.0, rel=1e-5)
    assert float(printed["vavg"]) == pytest.approx(2.120, abs=1e-4)
    assert "idd_cells" not in printed
    # BANK = 0 at the same code still needs the cells' run, and fails without it
    monkeypatch.setenv("SIGNOFF_BANK", "0")
    assert measure.main(["measure", "setpoint"]) == 1


def test_cells_current_needs_their_ready_and_a_span():
    t = time_axis(8e-6, 7e-9)
    gated = np.where(t > 6.2e-6, 0.5e-6, 5e-6)
    cells = measure.Raw(["time", "ready", "iseq"], {"time": t, "ready": np.where(t > 6e-6, VDD, 0.0), "iseq": gated})
    assert measure.cells_current(cells, VDD) == pytest.approx(0.5e-6, rel=1e-6)
    never = measure.Raw(["time", "ready", "iseq"], {"time": t, "ready": np.zeros_like(t), "iseq": gated})
    with pytest.raises(MeasureError, match="never rose"):
        measure.cells_current(never, VDD)
    late = measure.Raw(["time", "ready", "iseq"], {"time": t, "ready": np.where(t > 7e-6, VDD, 0.0), "iseq": gated})
    with pytest.raises(MeasureError, match="too soon"):
        measure.cells_current(late, VDD)


def test_setpoint_bank_one_window_is_the_last_three_cycles(tmp_path, monkeypatch, capsys):
    # With BANK = 1 the window is the run's last three whole cycles (as much charge as BANK = 0's six), since the
    # cycle average creeps up after bank B joins; with BANK = 0 the same record, all four whole cycles after READY
    # with the first 7 mV low, is refused (fewer than 6). A 1.5 V + 60 mV sawtooth restarting at each PHI1 rise,
    # every 4 us from 0.55 us, 7 mV lower before 12.55 us; READY at 5 us; the run to 25 us: cycle starts after
    # READY at 8.55, 12.55, 16.55, 20.55 and 24.55 us; the last three a mean of 1.530 V and 60 mV peak to peak.
    t = time_axis(25e-6, 2e-9)
    phase = np.mod(t - 0.55e-6, 4e-6)
    vectors = {
        "time": t,
        "vout": 1.5 + 0.060 * (1.0 - phase / 4e-6) - np.where(t < 12.55e-6, 0.007, 0.0),
        "clk": clock(t, T_CLK, VDD, delay=0.0),
        "phi1": np.where((t >= 0.55e-6) & (phase < 50e-9), VDD, 0.0),
        "ready": np.where(t > 5e-6, VDD, 0.0),
        "ivdd": np.full_like(t, 8e-6),
        "iload": np.full_like(t, 1e-6),
    }
    write_raw(tmp_path / "setpoint.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    monkeypatch.setenv("SIGNOFF_BANK", "1")
    assert measure.main(["measure", "setpoint"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles"]) == 3
    assert float(printed["vavg"]) == pytest.approx(1.530, abs=1e-3)
    assert float(printed["ripple_pp"]) == pytest.approx(60.0, abs=0.5)
    monkeypatch.setenv("SIGNOFF_BANK", "0")
    assert measure.main(["measure", "setpoint"]) == 1
