"""The model's benches: block runs, the model's fits and predictions, and its agreement with the macro.

    python3 -m tonpump.modelbench fit         bench modelfit, every corner: the model's rows, both BANK modes
    python3 -m tonpump.modelbench agreement   bench model, typical: agreement_mv against the whole macro
    python3 -m tonpump.modelbench bank        bench modelbank, slow: the macro at BANK = 1, code 2.2 V, 15 uA,
                                              and the model's agreement with it
"""

from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from tonpump import measure, model

GATE_LOAD = 20e-12       # the bench's switch-gate load on VOUT (specification)
WIRE_LOAD = 50e-15       # VOUT's wire load (ip/tonpump.spice)
CODE_WAKE = 5            # the wake-up row's code, 2.0 V
NOISE_FROM = 1e4         # noise slower than 100 us moves the set point as an offset would: counted from 10 kHz
PD_FALL = 1.001e-6       # benches/model_macro.sp: PD falls here
MACRO_MARGIN = 1.05      # on the model's READY time and regulation cycle, for the macro run's length
CLIMB_SLOPE = 0.2e6      # benches/model_dac.sp: the climbing divider's ramp (V/s)
CODE_TOP = 7             # the mismatch row's code, 2.2 V
LOAD_BAND = 0.04         # the load envelope: the mean output no lower than -4 % of the target
BANK_LOAD = 15e-6        # the second bank's design load at code 2.2 V, slow (A)
TRIP_CODES = [0, 5, 7]    # the codes whose trip the transistors give the fit; the others are interpolated
RAMP_ABOVE = 0.005       # benches/model_trip.sp: each ramp starts this far above its centre
RAMP_SPAN = 0.15         # and falls at most this far at the slowest code's droop; the run stops at the last decision
FIT_SETTLED = 0.02       # the pump's two windows agree within 2 % or it has not settled
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A block run or a figure that cannot be had: the bench fails, never prints a stand-in."""


# ----------------------------------------------------------------------------------------------- running decks


def environment() -> dict[str, str]:
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in need}


def write_deck(template: str, env: dict[str, str], name: str, params: dict[str, float] | None = None) -> str:
    """The deck with its includes made absolute and its .param defaults replaced by `params`, written into the
    run folder."""
    try:
        with open(template) as f:
            text = f.read()
    except OSError as err:
        raise BenchError(f"cannot read deck {template}: {err}") from err
    root = os.getcwd()
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    lines = []
    for line in text.splitlines():
        # the project's own files are inlined, as signoff does: ngspice expands no $ROOT inside an include
        if line.lower().startswith(".include $root/"):
            inner = os.path.join(root, line.split("/", 1)[1].strip())
            try:
                with open(inner) as f:
                    line = f.read()
            except OSError as err:
                raise BenchError(f"cannot read {inner}: {err}") from err
        elif line.lower().startswith(".param") and params:
            for key, value in params.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}", line)
        lines.append(line)
    for key in params or {}:
        if not re.search(rf"^\.param\b.*\b{key}=", "\n".join(lines), re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{template} has no .param {key}")
    text = "\n".join(lines) + "\n"
    for key, value in (("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"]), ("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"]),
                       ("$STDCELLS", stdcells), ("$ROOT", root)):
        text = text.replace(key, value)
    cosim = os.path.join(root, "build", "rtl", "tonpump_seq_cosim.vvp")
    if "tonpump_seq_cosim.vvp" in text and not os.path.exists(cosim):
        raise BenchError(f"{cosim} is missing: run `make rtl`")
    path = os.path.join(env["SIGNOFF_DIR"], f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def run_deck(name: str, env: dict[str, str], need: list[str], params: dict[str, float] | None = None
             ) -> dict[str, float]:
    """Run benches/NAME.sp in the run folder; its printed figures, every one of `need` present and finite."""
    deck = write_deck(os.path.join("benches", f"{name}.sp"), env, name, params)
    log = os.path.join(env["SIGNOFF_DIR"], f"{name}.log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"], stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode} (see {log})")
    for bad in ("Timestep too small", "simulation(s) aborted", "simulation aborted", "Error on line"):
        if bad in text:
            raise BenchError(f"{name}: '{bad}' in {log}")
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for key in need:
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError(f"{name}: no figure {key} (see {log})")
    print(f"# {name}: done", flush=True)
    return figures


# ----------------------------------------------------------------------------------------------- the blocks

PUMP_POINTS = {"lo": -0.06, "hi": +0.06}
PUMP_OUTPUTS = {"15": 1.5, "23": 2.3}


def pump_points(figures: dict[str, float], vdd: float) -> list[tuple[float, float, float]]:
    points = []
    for tag, dv in PUMP_POINTS.items():
        for out, vout in PUMP_OUTPUTS.items():
            try:
                late = figures[f"iout_{tag}{out}"]
                early = figures[f"iout_early_{tag}{out}"]
            except KeyError as err:
                raise BenchError(f"model_pump: no figure {err}") from err
            if late <= 0:
                raise BenchError(f"model_pump: no current into {vout} V at {vdd + dv:.3f} V ({late} uA)")
            if abs(early - late) > FIT_SETTLED * late:
                raise BenchError(f"model_pump: {tag}{out} not settled ({early} then {late} uA)")
            points.append((vdd + dv, vout, late * 1e-6))
    return points


def noise_spectrum(path: str) -> tuple[np.ndarray, np.ndarray]:
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as err:
        raise BenchError(f"cannot read the noise spectrum {path}: {err}") from err
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 2:
        raise BenchError(f"{path}: not a noise spectrum")
    return data[:, 0], data[:, 1]


def trip_levels(env: dict[str, str], centres: dict[int, float], rates: dict[int, float],
                codes: list[int]) -> dict[int, float]:
    """The loop's decision level of each of `codes` (V) from benches/model_trip.sp, its droop running from
    RAMP_ABOVE above each centre."""
    params = {f"vc{k}": centres[k] for k in range(8)}
    params.update({f"drop{k}": rates[k] for k in range(8)})
    params.update({f"run{k}": float(k in codes) for k in range(8)})
    ramp_time = max(RAMP_SPAN / rates[k] for k in codes)
    params["tramp"] = ramp_time
    trip = run_deck("model_trip", env, [f"vdec_{k}" for k in codes], params)
    levels = {}
    for k in codes:
        vtrip = trip[f"vdec_{k}"]
        # a decision in the ramp's first two cycles or its last is no trip point
        top = centres[k] + RAMP_ABOVE - 2 * rates[k] / model.F_CLK
        bottom = centres[k] + RAMP_ABOVE - rates[k] * ramp_time + rates[k] / model.F_CLK
        if not bottom < vtrip < top:
            raise BenchError(f"model_trip: code {k} decided at {vtrip} V, outside its ramp's {bottom:.4f} to "
                             f"{top:.4f} V")
        levels[k] = vtrip
    return levels


def macro_set_point(raw_path: str, vdd: float) -> tuple[float, float, int]:
    """The transistors' set point as tonpump/measure.py takes vavg: whole regulation cycles from READY to the
    end, at least measure.MIN_CYCLES, the halves agreeing; also READY's time from PD falling (s) and the cycles
    used."""
    raw = measure.read_raw(raw_path)
    t = raw.time
    period = measure.clock_period(t, raw["clk"], vdd)
    starts = measure.regulation_cycles(measure.crossings(t, raw["phi1"], vdd / 2), period)
    ready = measure.crossings(t, raw["ready"], vdd / 2)
    pd_fall = measure.crossings(t, raw["pd"], vdd / 2, rising=False)
    if len(ready) == 0 or len(pd_fall) == 0:
        raise measure.MeasureError("READY never rose, or PD never fell: no set-point window")
    window = measure.whole_cycles(starts, float(ready[0]), float(t[-1]))
    return measure.setpoint(t, raw["vout"], window), float(ready[0] - pd_fall[0]), window.n


# ----------------------------------------------------------------------------------------------- the bench


@dataclass
class Loop:
    """What the block runs give the loop's model at one corner."""

    vdd: float
    pump: model.PumpParams
    ratios: dict[int, float]
    c_out: float
    r_load: float
    lag: float
    trips: dict[int, float]


def loop_blocks(env: dict[str, str], codes: list[int], out: dict[str, float]) -> Loop:
    """The pump's fit, the divider and the reservoir, and the trip points of `codes`, their figures in `out`."""
    vdd = float(env["SIGNOFF_VDD"])

    # the pump: Dickson parameters of this corner
    pump = run_deck("model_pump", env, [f"iout_{a}{b}" for a in PUMP_POINTS for b in PUMP_OUTPUTS]
                    + [f"iout_early_{a}{b}" for a in PUMP_POINTS for b in PUMP_OUTPUTS])
    points = pump_points(pump, vdd)
    try:
        p = model.fit_pump(points)
    except ValueError as err:
        raise BenchError(f"model_pump: {err}") from err
    out.update(fit_vt=p.vt, fit_c_pf=p.c * 1e12, fit_cs_ratio=p.cs_ratio,
               fit_misfit_pct=100 * model.fit_residual(points, p), fit_voc=model.open_circuit(vdd, p))

    # the divider and the reservoir
    dac = run_deck("model_dac", env, [f"ratio_{k}" for k in range(8)] + ["rload_mohm", "c_res_pf", "lag_mv_5"])
    c_out = dac["c_res_pf"] * 1e-12 + GATE_LOAD + WIRE_LOAD
    r_load = dac["rload_mohm"] * 1e6
    out.update(c_out_pf=c_out * 1e12, rload_mohm=dac["rload_mohm"])
    lag = dac["lag_mv_5"] * 1e-3 / CLIMB_SLOPE
    if not 0 <= lag < 1e-6:
        raise BenchError(f"model_dac: the tap lags the climb by {dac['lag_mv_5']} mV, no first-order lag")
    out["tap_lag_us"] = lag * 1e6

    # trip points: the comparator's error with the divider as its source
    ratios = {k: dac[f"ratio_{k}"] for k in range(8)}
    centres = {k: model.VREF / ratios[k] for k in range(8)}
    rates = {k: (model.I_LOAD + centres[k] / r_load) / c_out for k in range(8)}
    decisions = trip_levels(env, centres, rates, codes)
    errors = {k: model.trip_error(decisions[k], ratios[k]) for k in codes}
    for k, error in errors.items():
        out[f"trip_error_mv_c{k}"] = error * 1e3
    if len(codes) > 1:
        errors = model.interpolate_errors(errors)
    trips = {k: model.trip_point(ratios[k], error) for k, error in errors.items()}
    return Loop(vdd, p, ratios, c_out, r_load, lag, trips)


def set_point(loop: Loop, code: int, bank: int = 0) -> float:
    """The model's regulated output at a code whose trip point the loop holds."""
    trip = loop.trips[code]
    sag = model.droop(model.I_LOAD + trip / loop.r_load, loop.c_out)
    step = model.transfer(trip, loop.vdd, model.with_bank(loop.pump, bank), loop.c_out)
    return model.set_point(trip, step, sag)


def trip_at(loop: Loop, code: int, i_load: float) -> float:
    """A code's decision level at a load: the trip bench's, taken on the droop of 1 uA and the string's current,
    moved to the droop of i_load (the decisions' phase, model.trip_at_load)."""
    trip = loop.trips[code]
    sag_from = model.droop(model.I_LOAD + trip / loop.r_load, loop.c_out)
    sag_to = model.droop(i_load + trip / loop.r_load, loop.c_out)
    return model.trip_at_load(trip, sag_from, sag_to)


def wake_climb(loop: Loop, code: int = CODE_WAKE, bank: int = 0, i_load: float = model.I_LOAD,
               t_end: float = 45e-6) -> model.Climb:
    """Wake-up: the charge equation from VDD, cycle by cycle (code 2.0 V and 1 uA: the wakeup row's); with
    BANK = 1, bank A alone until bank B joins (model.climb)."""
    trip = trip_at(loop, code, i_load)
    load = i_load + trip / loop.r_load
    return model.climb(loop.vdd, trip, loop.pump, loop.c_out, load, t_end=t_end, lag=loop.lag, bank=bank)


def mean_output(loop: Loop, code: int, bank: int, i_load: float) -> float:
    """The model's mean output at a code and a load (model.mean_output at the trip of that load)."""
    return model.mean_output(trip_at(loop, code, i_load), loop.vdd, model.with_bank(loop.pump, bank), loop.c_out,
                             loop.r_load, i_load)


def load_envelope(loop: Loop, code: int, bank: int) -> float:
    """The largest load (A) that a code holds within -4 % of its target, its trip moving down with the load's
    droop from the trip bench's (taken at 1 uA)."""
    return model.load_envelope(loop.trips[code], (1 - LOAD_BAND) * model.target(code), loop.vdd,
                               model.with_bank(loop.pump, bank), loop.c_out, loop.r_load, i_ref=model.I_LOAD)


def macro_window(loop: Loop, code: int, bank: int, i_load: float) -> float:
    """The macro run's stop time (s): READY and the regulation cycles that the set point's window needs, as the
    model sees them, 5 % added to each."""
    rise = wake_climb(loop, code, bank, i_load)
    if not math.isfinite(rise.t_ready):
        raise BenchError(f"the model never raises READY at code {code}, BANK = {bank}, {i_load * 1e6:g} uA")
    trip = trip_at(loop, code, i_load)
    sag = model.droop(i_load + trip / loop.r_load, loop.c_out)
    step = model.transfer(trip, loop.vdd, model.with_bank(loop.pump, bank), loop.c_out)
    cycle = model.regulation_cycle(step, sag)
    return PD_FALL + MACRO_MARGIN * (rise.t_ready + (measure.MIN_CYCLES + 1) * cycle) + 0.2e-6


def fit() -> dict[str, float]:
    """Bench `modelfit`: the model's rows at this corner."""
    env = environment()
    temp = float(env["SIGNOFF_TEMP"])
    out: dict[str, float] = {}
    loop = loop_blocks(env, TRIP_CODES, out)
    # BANK = 0 figures keep their names; BANK = 1 figures carry _b1
    for bank, mark in ((0, ""), (1, "b1_")):
        pump = model.with_bank(loop.pump, bank)
        for k in range(8):
            out[f"vout_{mark}c{k}"] = set_point(loop, k, bank)
        for k, tag in ((0, "1v5"), (7, "2v2")):
            trip = loop.trips[k]
            sag = model.droop(model.I_LOAD + trip / loop.r_load, loop.c_out)
            out[f"ripple_{mark}{tag}"] = model.ripple(model.transfer(trip, loop.vdd, pump, loop.c_out), sag) * 1e3

        # wake-up at code 2.0 V, judged as the wakeup row judges; with BANK = 1 bank B joins at the first
        # counted decision above (or the time-out), so the climb and its peak are bank A's
        tag = "_b1" if bank else ""
        rise = wake_climb(loop, bank=bank)
        starts = measure.regulation_cycles(rise.phi1_rises, 1 / model.F_CLK)
        t_wake, _ = measure.wake_time(rise.t, rise.vout, starts, 0.0)
        out[f"wakeup{tag}"] = t_wake * 1e6
        out[f"t_ready{tag}_us"] = rise.t_ready * 1e6
        if bank:
            out["t_join_b1_us"] = rise.t_join * 1e6

    # the load envelope: the largest load that each code holds within -4 %, in each mode (uA)
    for bank in (0, 1):
        for k in range(8):
            out[f"load_max_b{bank}_c{k}"] = load_envelope(loop, k, bank) * 1e6

    # offset spread and noise at code 2.2 V
    noise = run_deck("model_noise", env, ["pair_current_ua", "t_int_ns", "id_0mv", "id_1mv"])
    f_dac, n_dac = noise_spectrum(os.path.join(env["SIGNOFF_DIR"], "model_noise_dac.txt"))
    f_pair, n_pair = noise_spectrum(os.path.join(env["SIGNOFF_DIR"], "model_noise_pair.txt"))
    ratio7 = loop.ratios[CODE_TOP]
    # rhigh's thermal noise: the plateau at 10 kHz against 4kTR of TAP's source and REFF's, the same tap's
    expected = model.thermal_density(2 * model.tap_source_resistance(ratio7, loop.r_load), temp)
    out["rhigh_thermal"] = float(np.interp(1e4, f_dac, n_dac)) / expected
    t_int = noise["t_int_ns"] * 1e-9
    pair = model.integrate_noise(f_pair, n_pair, NOISE_FROM, 1 / (2 * t_int))
    string = model.integrate_noise(f_dac, n_dac, NOISE_FROM, f_dac[-1])
    out["noise_2v2"] = math.hypot(pair, string) / ratio7 * 1e3
    out["noise_pair_uv"] = pair * 1e6
    out["noise_string_uv"] = string * 1e6
    gm_over_id = (noise["id_1mv"] - noise["id_0mv"]) / 0.5e-3 / noise["id_0mv"]
    out["gm_over_id"] = gm_over_id
    sigma_comp = model.comparator_offset_sigma(gm_over_id, model.INTEGRATION_SWING)
    sigma = model.trip_sigma(CODE_TOP, ratio7, sigma_comp)
    spread = 3 * math.hypot(sigma, out["noise_2v2"] * 1e-3)
    out["offset_sigma_mv"] = sigma_comp * 1e3
    out["trip_sigma_mv_2v2"] = sigma * 1e3
    # the mismatch runs' centre: the kit draws rhigh about +1 sigma, which raises the ratio and lowers the trip
    centre = loop.trips[CODE_TOP] / (1 + model.ratio_shift(CODE_TOP))
    out["vtrip_mean_2v2"] = centre
    out["vtrip_lo_2v2"] = centre - spread
    out["vtrip_hi_2v2"] = centre + spread
    return out


def agreement() -> dict[str, float]:
    """Bench `model`: the model's set point at code 2.0 V against the whole macro's, READY plus the cycles that
    the set point's window needs."""
    env = environment()
    out: dict[str, float] = {}
    loop = loop_blocks(env, [CODE_WAKE], out)
    model_vavg = set_point(loop, CODE_WAKE)
    out["model_vavg"] = model_vavg
    t_stop = macro_window(loop, CODE_WAKE, 0, model.I_LOAD)
    out["macro_tstop_us"] = t_stop * 1e6
    run_deck("model_macro", env, [], {"tstop": t_stop})
    try:
        vavg, t_ready, cycles = macro_set_point(os.path.join(env["SIGNOFF_DIR"], "model_macro.raw"), loop.vdd)
    except measure.MeasureError as err:
        raise BenchError(f"model_macro: {err}") from err
    out["transistor_vavg"] = vavg
    out["transistor_t_ready_us"] = t_ready * 1e6
    out["transistor_cycles"] = cycles
    out["agreement_mv"] = (model_vavg - vavg) * 1e3
    return out


def bank() -> dict[str, float]:
    """Bench `modelbank`: the whole macro at BANK = 1, code 2.2 V and the second bank's design load, READY plus
    the cycles that the set point's window needs; its mean output, and the model's agreement with it."""
    env = environment()
    out: dict[str, float] = {}
    loop = loop_blocks(env, [CODE_TOP], out)
    model_vavg = mean_output(loop, CODE_TOP, 1, BANK_LOAD)
    out["model_trip_b1"] = trip_at(loop, CODE_TOP, BANK_LOAD)
    out["model_t_join_b1_us"] = wake_climb(loop, CODE_TOP, 1, BANK_LOAD).t_join * 1e6
    out["model_vavg_b1"] = model_vavg
    t_stop = macro_window(loop, CODE_TOP, 1, BANK_LOAD)
    out["macro_tstop_us"] = t_stop * 1e6
    run_deck("model_macro", env, [], {"code": CODE_TOP, "iload": BANK_LOAD, "bank": 1, "tstop": t_stop})
    try:
        vavg, t_ready, cycles = macro_set_point(os.path.join(env["SIGNOFF_DIR"], "model_macro.raw"), loop.vdd)
    except measure.MeasureError as err:
        raise BenchError(f"model_macro: {err}") from err
    out["vavg_b1"] = vavg
    out["transistor_t_ready_us"] = t_ready * 1e6
    out["transistor_cycles"] = cycles
    out["agreement_b1_mv"] = (model_vavg - vavg) * 1e3
    return out


BENCHES = {"fit": fit, "agreement": agreement, "bank": bank}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tonpump.modelbench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except (BenchError, measure.MeasureError, ValueError) as err:
        print(f"modelbench: error: {err}", file=sys.stderr)
        return 1
    # the block runs' own CPU time, for the run-time budget
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
