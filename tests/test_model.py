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


# ---------------------------------------------------------------------------------------- BANK: two banks


def test_two_banks_unloaded_keep_the_open_circuit_output():
    # C and Cs both twice: C / (C + Cs) stays 0.8, so 1.2 - 0.3 + 5 (0.96 - 0.3) = 4.2 V as with one bank
    two = model.with_bank(P, 1)
    assert two.c == pytest.approx(6e-12, rel=1e-12)
    assert two.cs == pytest.approx(1.5e-12, rel=1e-12)
    assert model.dickson_vout(1.2, two) == pytest.approx(4.2, abs=1e-12)
    assert model.with_bank(P, 0) == P


def test_two_banks_loaded_halve_the_load_term():
    # 5 x 10 uA / (10 MHz x 7.5 pF) = 0.6667 V: 4.2 - 0.6667 = 3.5333 V (one bank: 4.2 - 1.3333 = 2.8667 V)
    two = model.with_bank(P, 1)
    assert model.dickson_vout(1.2, two, i_load=10e-6) == pytest.approx(4.2 - 2 / 3, abs=1e-9)
    assert model.output_resistance(two) == pytest.approx(66666.67, rel=1e-6)
    # the load line into 2.0 V: (4.2 - 2.0) / 66.67 kOhm = 33 uA, twice one bank's 16.5 uA
    assert model.pump_current(2.0, 1.2, two) == pytest.approx(33e-6, rel=1e-9)
    # one transfer from 2.0 V onto 100 pF: 2.2 V x 7.5 pF / 5 / 100 pF = 33 mV
    assert model.transfer(2.0, 1.2, two, c_out=100e-12) == pytest.approx(33e-3, abs=1e-12)


def test_bank_is_zero_or_one():
    with pytest.raises(ValueError):
        model.with_bank(P, 2)


def test_mean_output_regulates_then_follows_the_load_line():
    # 1 uA and 0.5 uA of divider (2.0 V on 4 MOhm) on 100 pF: sag 1.5 mV, step 16.5 mV: the set point
    # 2.0 + 8.25 mV - 0.75 mV = 2.0075 V
    assert model.mean_output(2.0, 1.2, P, 100e-12, 4e6, 1e-6) == pytest.approx(2.0075, abs=1e-12)
    # 20 uA is past the pump's 16.5 uA at the trip: (4.2 - 133.33 kOhm x 20 uA) / (1 + 133.33 k / 4 M)
    # = 1.53333 / 1.033333 = 1.483871 V
    assert model.mean_output(2.0, 1.2, P, 100e-12, 4e6, 20e-6) == pytest.approx(1.483871, abs=1e-6)


def test_load_envelope_one_and_two_banks():
    # code 2.0 V held within -4 %: 1.92 V on the load line less 1.92 V / 4 MOhm of divider
    # one bank: (4.2 - 1.92) / 133.33 kOhm - 0.48 uA = 17.1 - 0.48 = 16.62 uA
    # two banks: (4.2 - 1.92) / 66.67 kOhm - 0.48 uA = 34.2 - 0.48 = 33.72 uA
    one = model.load_envelope(2.0, 1.92, 1.2, P, 100e-12, 4e6)
    two = model.load_envelope(2.0, 1.92, 1.2, model.with_bank(P, 1), 100e-12, 4e6)
    assert one == pytest.approx(16.62e-6, abs=1e-12)
    assert two == pytest.approx(33.72e-6, abs=1e-12)
    # and the mean output there is 1.92 V
    assert model.mean_output(2.0, 1.2, P, 100e-12, 4e6, one) == pytest.approx(1.92, abs=1e-9)


def test_load_envelope_with_the_trip_below_the_band():
    # trip 1.915 V under 1.92 V: the regulating mean must stay up, 1.915 + (step - sag) / 2 >= 1.92, so
    # sag <= step - 10 mV; step (4.2 - 1.915) x 3.75 pF / 5 / 100 pF = 17.1375 mV, sag 7.1375 mV is
    # 7.1375 uA on 100 pF at 10 MHz, less 1.915 V / 4 MOhm = 0.47875 uA: 6.65875 uA
    load = model.load_envelope(1.915, 1.92, 1.2, P, 100e-12, 4e6)
    assert load == pytest.approx(6.65875e-6, abs=1e-12)
    assert model.mean_output(1.915, 1.2, P, 100e-12, 4e6, load) == pytest.approx(1.92, abs=1e-9)
    # a trip 10 mV under the band holds no load
    assert model.load_envelope(1.91, 1.92, 1.2, P, 100e-12, 4e6) == 0.0


def test_regulation_cycle_light_and_heavy():
    # step 20 mV: a 5 mV sag pumps one cycle in four, a 15 mV sag pauses one in four; a cycle spare: 500 ns
    assert model.regulation_cycle(20e-3, 5e-3) == pytest.approx(500e-9, rel=1e-12)
    assert model.regulation_cycle(20e-3, 15e-3) == pytest.approx(500e-9, rel=1e-12)
    with pytest.raises(ValueError):
        model.regulation_cycle(20e-3, 20e-3)


def test_trip_at_load_moves_half_the_droop():
    # from a 1.5 mV droop to 15.5 mV: the first decision below lands on average 7 mV lower
    assert model.trip_at_load(2.0, 1.5e-3, 15.5e-3) == pytest.approx(1.993, abs=1e-12)
    assert model.trip_at_load(2.0, 1.5e-3, 1.5e-3) == 2.0


def test_mean_output_two_banks_at_the_second_banks_load():
    # two banks, trip 2.2 V, 15 uA + 0.5 uA of string (2.2 V on 4.4 MOhm) on 100 pF: sag 15.5 mV; step
    # (4.2 - 2.2) x 7.5 pF / 5 / 100 pF = 30 mV, so it regulates: 2.2 + 15 mV - 7.75 mV = 2.20725 V
    two = model.with_bank(P, 1)
    assert model.mean_output(2.2, 1.2, two, 100e-12, 4.4e6, 15e-6) == pytest.approx(2.20725, abs=1e-12)
    # one bank moves 15 mV a transfer, under the 15.5 mV sag: the load line, (4.2 - 133.33 k x 15 uA) /
    # (1 + 133.33 k / 4.4 M) = 2.2 / 1.030303 = 2.135294 V
    assert model.mean_output(2.2, 1.2, P, 100e-12, 4.4e6, 15e-6) == pytest.approx(2.135294, abs=1e-6)


def test_load_envelope_with_a_trip_that_crosses_the_band():
    # trip 1.925 V taken at 1 uA falls 0.5 mV a uA: trip = 1.9255 - 0.0005 x (x in uA); sag = (x + trip / 4) mV
    # on 100 pF, step = (4.2 - trip) x 7.5 mV / V. The regulating mean trip + step / 2 - sag / 2
    # = 0.996125 trip + 15.75 mV - 0.5 mV x = 1.93378869 - 0.00099806 x reaches 1.92 V at
    # x = 0.01378869 / 0.00099806 = 13.81545 uA, the trip then at 1.91859 V, under the band (the load line's
    # 16.62 uA would stand with the trip held)
    load = model.load_envelope(1.925, 1.92, 1.2, P, 100e-12, 4e6, i_ref=1e-6)
    assert load == pytest.approx(13.815455e-6, abs=1e-12)
    # from 2.0 V the trip stays above 1.92 V up to the load line's 16.62 uA (7.81 mV lower there)
    assert model.load_envelope(2.0, 1.92, 1.2, P, 100e-12, 4e6, i_ref=1e-6) == pytest.approx(16.62e-6, abs=1e-12)


def test_bench_load_envelope_follows_the_trip_down():
    # no lag: the trip falls by half the droop's change, (16.62 - 1) uA on 100 pF = 15.62 mV / 2 = 7.81 mV,
    # to 1.99219 V, still above 1.92 V: the load line's 16.62 uA stands (and 33.72 uA with two banks)
    loop = modelbench.Loop(vdd=1.2, pump=P, ratios={}, c_out=100e-12, r_load=4e6, lag=0.0, trips={5: 2.0})
    assert modelbench.load_envelope(loop, 5, 0) == pytest.approx(16.62e-6, abs=1e-12)
    assert modelbench.load_envelope(loop, 5, 1) == pytest.approx(33.72e-6, abs=1e-12)
    assert modelbench.trip_at(loop, 5, 16.62e-6) == pytest.approx(2.0 - 7.81e-3, abs=1e-12)


# ---------------------------------------------------------------------------------------- BANK: the wake-up


def test_two_bank_climb_is_bank_as_until_the_first_decision_above():
    # bank B joins at the edge that takes the first counted ABOVE, the one that starts READY's 32 cycles
    one = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=10e-6)
    two = model.climb(1.2, 2.0, P, 100e-12, 1e-6, t_end=10e-6, bank=1)
    assert math.isnan(one.t_join)
    assert two.t_join == pytest.approx(two.t_ready - 32 * 100e-9, abs=1e-15)
    assert two.t_join == pytest.approx(one.t_ready - 32 * 100e-9, abs=1e-15)
    # on the CLK grid: 49 ns + a whole number of cycles
    assert (two.t_join - 49e-9) / 100e-9 == pytest.approx(round((two.t_join - 49e-9) / 100e-9), abs=1e-9)
    # up to the join the two climbs are one, so the wake-up peak is bank A's
    before = one.t <= two.t_join
    assert np.array_equal(one.vout[before], two.vout[: int(np.sum(before))])
    assert two.vout[two.t <= two.t_join].max() == pytest.approx(one.vout[one.t <= two.t_join].max(), abs=0)
    # the first transfer after the join is both banks': twice bank A's (4.2 - V) x 7.5 mV / V from V - sag / 2
    fall = two.phi1_rises[two.phi1_rises > two.t_join][0]
    i = int(np.nonzero(two.t == fall)[0][0])
    v_land = two.vout[i]
    assert two.vout[i + 1] == pytest.approx(v_land - 0.5e-3 + 2 * (4.2 - v_land) * 7.5e-3, abs=1e-12)


def test_two_bank_climb_joins_at_the_time_out_where_bank_a_stalls():
    # 12 uA on 100 pF sags 12 mV a cycle: bank A alone stalls where (4.2 - V) x 7.5 mV / V = 12 mV, at 2.6 V,
    # under a 3.0 V trip; both banks stall at 3.4 V. No decision above: bank B joins at the 64th rising edge with
    # RUN high, edge 66 (RUN rose after edge 2), 49 ns + 65 x 100 ns = 6.549 us; READY follows the climb
    stalled = model.climb(1.2, 3.0, P, 100e-12, 12e-6, t_end=20e-6)
    assert math.isnan(stalled.t_ready)
    assert stalled.vout.max() < 2.6 + 1e-9
    two = model.climb(1.2, 3.0, P, 100e-12, 12e-6, t_end=20e-6, bank=1)
    assert two.t_join == pytest.approx(6.549e-6, abs=1e-15)
    assert two.t_ready > two.t_join + 32 * 100e-9
    assert two.vout.max() > 3.0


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
    for bench in ("fit", "agreement", "bank"):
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
