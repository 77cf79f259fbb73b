"""Cases for tonpump/model.py and its bench: each answer worked out by hand beside the case."""

from __future__ import annotations

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from tonpump import measure, model, modelbench
from tonpump.model import PumpParams

# C = 3 pF, Cs = 0.75 pF: C / (C + Cs) = 0.8, C + Cs = 3.75 pF
P = PumpParams(vt=0.3, c=3e-12, cs_ratio=0.25)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------------------------------- the Dickson output


def test_dickson_unloaded_without_parasitic():
    # 1.2 - 0.3 + 5 (1.2 - 0.3) = 5.4 V
    p = PumpParams(vt=0.3, c=3e-12, cs_ratio=0.0)
    assert model.dickson_vout(1.2, p) == pytest.approx(5.4, abs=1e-12)


def test_dickson_unloaded_with_parasitic():
    # 1.2 - 0.3 + 5 (0.8 x 1.2 - 0.3) = 0.9 + 3.3 = 4.2 V
    assert model.dickson_vout(1.2, P) == pytest.approx(4.2, abs=1e-12)


def test_dickson_loaded():
    # load term 5 x 10 uA / (10 MHz x 3.75 pF) = 1.3333 V: 4.2 - 1.3333 = 2.8667 V
    assert model.dickson_vout(1.2, P, i_load=10e-6) == pytest.approx(4.2 - 4 / 3, abs=1e-9)


def test_dickson_load_lowers_the_output():
    # a swapped sign would raise it
    assert model.dickson_vout(1.2, P, i_load=1e-6) < model.dickson_vout(1.2, P)


def test_output_resistance():
    # 5 / (10 MHz x 3.75 pF) = 133.33 kOhm
    assert model.output_resistance(P) == pytest.approx(133333.33, rel=1e-6)


def test_transfer_and_droop():
    # (4.2 - 2.0) x 3.75 pF / 5 onto 100 pF = 16.5 mV; 1 uA over 100 ns on 100 pF = 1 mV
    assert model.transfer(2.0, 1.2, P, c_out=100e-12) == pytest.approx(16.5e-3, abs=1e-12)
    assert model.transfer(4.5, 1.2, P, c_out=100e-12) == 0.0
    assert model.droop(1e-6, 100e-12) == pytest.approx(1e-3, abs=1e-15)


def test_pump_current_is_the_load_line():
    # (4.2 - 2.0) / 133.33 kOhm = 16.5 uA, and the loaded output at that current is 2.0 V again
    i = model.pump_current(2.0, 1.2, P)
    assert i == pytest.approx(16.5e-6, rel=1e-9)
    assert model.dickson_vout(1.2, P, i_load=i) == pytest.approx(2.0, abs=1e-9)


def test_targets_and_ratios():
    assert model.target(0) == pytest.approx(1.5)
    assert model.target(7) == pytest.approx(2.2)
    assert model.tap_ratio(5) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        model.target(8)


# ---------------------------------------------------------------------------------------- the fit


def synthetic_points(p: PumpParams) -> list[tuple[float, float, float]]:
    return [(vdd, vout, model.pump_current(vout, vdd, p)) for vdd in (1.14, 1.26) for vout in (1.5, 1.9, 2.3)]


def test_fit_recovers_known_parameters():
    known = PumpParams(vt=0.27, c=2.8e-12, cs_ratio=0.09)
    p = model.fit_pump(synthetic_points(known))
    assert p.vt == pytest.approx(known.vt, rel=1e-9)
    assert p.c == pytest.approx(known.c, rel=1e-9)
    assert p.cs_ratio == pytest.approx(known.cs_ratio, rel=1e-9)
    assert model.fit_residual(synthetic_points(known), p) < 1e-9


def test_fit_needs_two_supplies():
    one = [pt for pt in synthetic_points(P) if pt[0] == 1.14]
    with pytest.raises(ValueError, match="one supply"):
        model.fit_pump(one)


def test_fit_needs_three_points():
    with pytest.raises(ValueError):
        model.fit_pump(synthetic_points(P)[:2])


# ---------------------------------------------------------------------------------------- the loop


def test_trip_point_and_error():
    # ratio 0.3: 0.6 V at TAP is 2.0 V out; -3 mV at TAP is -10 mV out
    assert model.trip_point(0.3, 0.0) == pytest.approx(2.0)
    assert model.trip_point(0.3, -3e-3) == pytest.approx(1.99)
    assert model.trip_error(1.99, 0.3) == pytest.approx(-3e-3)


def test_interpolated_errors():
    # 1 mV at code 0, 4 mV at 3, 0 at 5, 2 mV at 7: codes 1, 2 at 2, 3 mV; 4 at 2 mV; 6 at 1 mV
    errors = model.interpolate_errors({0: 1e-3, 3: 4e-3, 5: 0.0, 7: 2e-3})
    assert [errors[k] * 1e3 for k in range(8)] == pytest.approx([1, 2, 3, 4, 2, 0, 1, 2], abs=1e-12)
    # the order given does not matter
    assert model.interpolate_errors({7: 2e-3, 0: 1e-3}) == pytest.approx(
        {k: (1 + k / 7) * 1e-3 for k in range(8)}, abs=1e-15)
    with pytest.raises(ValueError):
        model.interpolate_errors({0: 1e-3, 5: 0.0})


def test_set_point_and_ripple():
    # 2.0 + 20 mV / 2 - 1.5 mV / 2 = 2.00925 V; ripple 20 + 1.5 = 21.5 mV
    assert model.set_point(2.0, 20e-3, 1.5e-3) == pytest.approx(2.00925, abs=1e-12)
    assert model.ripple(20e-3, 1.5e-3) == pytest.approx(21.5e-3, abs=1e-12)


def test_climb_starts_after_the_synchroniser():
    # PD falls 49 ns before a rising edge; RUN after the second, the first pump cycle at the falling edge after
    # it: 49 + 100 + 50 = 199 ns
    rise = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=20e-6)
    assert rise.phi1_rises[0] == pytest.approx(199e-9, abs=1e-12)
    assert rise.vout.max() > 2.0
    assert np.all(np.diff(rise.t) >= 0)


def test_climb_steps_follow_the_charge_equation():
    # the first transfer from 1.2 V (less half a cycle's sag) is (4.2 - 1.1995) x 3.75 pF / 5 / 100 pF
    rise = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=5e-6)
    sag = 1e-3
    before = 1.2 - sag * 149e-9 / 100e-9
    step = (4.2 - (before - sag / 2)) * 3.75e-12 / 5 / 100e-12
    i = int(np.nonzero(rise.t > rise.phi1_rises[0])[0][0])
    assert rise.vout[i] == pytest.approx(before - sag + step, abs=1e-12)


# ---------------------------------------------------------------------------------------- mismatch and noise


def test_pair_sigma_from_the_kit_coefficient():
    # sqrt(2) x 3.9 mV um / sqrt(4 um2) = 2.758 mV
    assert model.pair_sigma("nmos", 4e-6, 1e-6) == pytest.approx(math.sqrt(2) * 1.95e-3, rel=1e-9)


def test_ratio_sigma_of_an_even_string():
    # ten equal segments, tap 7 above the first: weights 0.9 and nine of -0.1, sigma sqrt(0.9) of a segment's
    string = (1e5,) * 10
    length = 1e5 / model.STRING_OHM_PER_M
    segment = model.A_RHIGH / math.sqrt((0.5e-6 - 0.04e-6) * length * 1e12)
    assert model.ratio_sigma(7, string) == pytest.approx(math.sqrt(0.9) * segment, rel=1e-9)


def test_comparator_offset_counts_the_input_pair_whole():
    # with a huge integration gain only the input pair is left
    sigma = model.comparator_offset_sigma(1e6, 1.0)
    assert sigma == pytest.approx(model.pair_sigma("nmos", 4e-6, 1e-6), rel=1e-6)
    with pytest.raises(ValueError):
        model.comparator_offset_sigma(0.0, 0.4)


def test_noise_integration_and_thermal_density():
    # a flat 10 nV / sqrt(Hz) over 1 MHz less 1 Hz; 4kTR of 1 MOhm at 27 C
    f = np.logspace(0, 7, 141)
    assert model.integrate_noise(f, np.full_like(f, 1e-8), 1.0, 1e6) == pytest.approx(1e-8 * math.sqrt(1e6 - 1))
    assert model.thermal_density(1e6, 27.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6))
    with pytest.raises(ValueError):
        model.integrate_noise(f, np.full_like(f, 1e-8), 1.0, 1e8)


# ---------------------------------------------------------------------------------------- missing inputs


def test_bench_fails_without_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    for bench in ("fit", "agreement"):
        done = subprocess.run([sys.executable, "-m", "tonpump.modelbench", bench], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "not run by signoff" in done.stderr
        assert "=" not in done.stdout


def test_bench_needs_its_name():
    done = subprocess.run([sys.executable, "-m", "tonpump.modelbench"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr
    assert "=" not in done.stdout


def test_missing_deck_fails(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    with pytest.raises(modelbench.BenchError, match="cannot read deck"):
        modelbench.write_deck(str(tmp_path / "no_such_deck.sp"), env, "x")


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="noise spectrum"):
        modelbench.noise_spectrum(str(tmp_path / "model_noise_dac.txt"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read raw file"):
        modelbench.macro_set_point(str(tmp_path / "model_macro.raw"), 1.2)


def test_missing_pump_point_fails():
    figures = {f"iout_{a}{b}": 20.0 for a in ("lo", "hi") for b in ("15", "19", "23")}
    figures.update({f"iout_early_{a}{b}": 20.0 for a in ("lo", "hi") for b in ("15", "19")})
    with pytest.raises(modelbench.BenchError, match="no figure"):
        modelbench.pump_points(figures, 1.2)


def test_unsettled_pump_fails():
    figures = {f"iout_{a}{b}": 20.0 for a in ("lo", "hi") for b in ("15", "19", "23")}
    figures.update({f"iout_early_{a}{b}": 20.0 for a in ("lo", "hi") for b in ("15", "19", "23")})
    figures["iout_early_hi23"] = 25.0
    with pytest.raises(modelbench.BenchError, match="not settled"):
        modelbench.pump_points(figures, 1.2)


def test_climb_with_a_lagging_tap_runs_past_the_trip():
    # the tap seen lag x slope low: the comparator stops the climb later, so the output peaks higher
    plain = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=10e-6)
    lagging = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=10e-6, lag=0.1e-6)
    assert lagging.vout.max() > plain.vout.max() + 5e-3
    assert plain.vout.max() < 2.0 + model.transfer(2.0 - 0.02, 1.2, P, 100e-12) + 1e-3


def test_ratio_shift_of_an_even_string_is_its_weights_sum():
    # equal segments, equal sigmas: the weights 0.9 and nine of -0.1 sum to zero
    assert model.ratio_shift(7, (1e5,) * 10) == pytest.approx(0.0, abs=1e-15)
