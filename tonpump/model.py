"""tonpump's behavioural model: the Dickson pump, the divider and the clocked on/off loop."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# the macro as built
STAGES = 5              # Dickson stages (five flying capacitors, six diodes)
F_CLK = 10e6            # pump clock (Hz): one transfer per CLK cycle
VREF = 0.6              # comparator reference (V)
C_OUT = 100e-12         # reservoir 80 pF + the switches' gate load 20 pF (F)
I_LOAD = 1e-6           # the specification's load (A)


@dataclass(frozen=True)
class PumpParams:
    """Stage threshold vt (V), flying capacitance c (F) and its parasitic ratio cs_ratio = Cs / C."""

    vt: float
    c: float
    cs_ratio: float

    @property
    def cs(self) -> float:
        return self.c * self.cs_ratio


# design values (3 pF cmim, diode drop, bottom plate and diode junctions); the fits per corner replace them
NOMINAL = PumpParams(vt=0.35, c=3.0e-12, cs_ratio=0.05)


def target(code: int) -> float:
    """Set point of a code: 1.5 V + 0.1 V x code."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0..7")
    return 1.5 + 0.1 * code


def tap_ratio(code: int) -> float:
    """The ideal divider ratio TAP / VOUT of a code."""
    return VREF / target(code)


def dickson_vout(vdd: float, p: PumpParams, i_load: float = 0.0, f: float = F_CLK, n: int = STAGES) -> float:
    """Dickson output with parasitic Cs: VDD - Vt + N (C/(C+Cs) VDD - Vt) - N I / (f (C+Cs)).

    "A novel approach to design Charge Pump", section II.A, with each stage's parasitic Cs; the paper prints the
    load term as I f / C, where I / (f C) is meant."""
    c_total = p.c + p.cs
    return vdd - p.vt + n * (p.c / c_total * vdd - p.vt) - n * i_load / (f * c_total)


def with_bank(p: PumpParams, bank: int) -> PumpParams:
    """The pump that BANK selects: bank B is a copy of bank A in parallel (BANK = 1), so C and Cs count twice,
    the open-circuit output stays and the output resistance halves."""
    if bank not in (0, 1):
        raise ValueError(f"BANK {bank} is neither 0 nor 1")
    return PumpParams(vt=p.vt, c=p.c * (1 + bank), cs_ratio=p.cs_ratio)


def output_resistance(p: PumpParams, f: float = F_CLK, n: int = STAGES) -> float:
    """Slope of the load line: N / (f (C + Cs)) (ohm)."""
    return n / (f * (p.c + p.cs))


def transfer(vout: float, vdd: float, p: PumpParams, c_out: float = C_OUT, n: int = STAGES) -> float:
    """Output step of one pump cycle with no load: (Voc - VOUT) (C + Cs) / N onto c_out (V)."""
    voc = dickson_vout(vdd, p, 0.0, n=n)
    return max(voc - vout, 0.0) * (p.c + p.cs) / n / c_out


def droop(i_load: float, c_out: float = C_OUT, f: float = F_CLK) -> float:
    """Output fall over one clock cycle from the load alone (V)."""
    return i_load / (f * c_out)


# ----------------------------------------------------------------------------------------------- the pump's fit


def fit_pump(points: list[tuple[float, float, float]], f: float = F_CLK, n: int = STAGES) -> PumpParams:
    """Vt, C and Cs / C from pump block runs: (vdd, vout, i_out) points at two supplies or more.

    The loaded Dickson output solved for the current is linear in three unknowns,
    I = g (VDD - VOUT) + g N a VDD - g (N + 1) Vt, with g = f (C + Cs) / N and a = C / (C + Cs):
    the load line's slope gives C + Cs, its open-circuit intercept's move with VDD gives a, the intercept Vt.
    """
    if len(points) < 3:
        raise ValueError(f"{len(points)} pump points: three or more are needed")
    vdds = {round(p[0], 6) for p in points}
    if len(vdds) < 2:
        raise ValueError("the pump points hold one supply: C and Cs cannot be told apart")
    rows = np.array([[vdd - vout, vdd, -1.0] for vdd, vout, _ in points])
    current = np.array([i for _, _, i in points])
    (g, h, k), *_ = np.linalg.lstsq(rows, current, rcond=None)
    if not (g > 0 and h > 0):
        raise ValueError(f"the pump points give no Dickson load line (g = {g:g}, h = {h:g})")
    c_total = g * n / f
    a = h / (g * n)
    if not 0 < a <= 1:
        raise ValueError(f"C / (C + Cs) = {a:.4f} from the fit lies outside 0..1")
    return PumpParams(vt=k / (g * (n + 1)), c=a * c_total, cs_ratio=(1 - a) / a)


def fit_residual(points: list[tuple[float, float, float]], p: PumpParams, f: float = F_CLK,
                 n: int = STAGES) -> float:
    """Largest misfit of the fitted load line over the points, as a share of the point's current."""
    worst = 0.0
    for vdd, vout, i in points:
        worst = max(worst, abs(pump_current(vout, vdd, p, f, n) - i) / abs(i))
    return worst


def open_circuit(vdd: float, p: PumpParams, n: int = STAGES) -> float:
    """Unloaded output: VDD - Vt + N (C / (C + Cs) VDD - Vt)."""
    return dickson_vout(vdd, p, 0.0, n=n)


def pump_current(vout: float, vdd: float, p: PumpParams, f: float = F_CLK, n: int = STAGES) -> float:
    """Mean output current of a pump clocked without a break into VOUT: (Voc - VOUT) / Rout."""
    return (open_circuit(vdd, p, n) - vout) / output_resistance(p, f, n)


# ----------------------------------------------------------------------------------------------- the loop


def trip_error(vtrip: float, ratio: float, vref: float = VREF) -> float:
    """The comparator's systematic error at TAP (V): what the divider gives it where it decides, less VREF."""
    return vtrip * ratio - vref


def interpolate_errors(errors: dict[int, float]) -> dict[int, float]:
    """The comparator's error at TAP at every code, linear in code between the codes measured. The tracking
    replica gives TAP and REFF the same source at every code, so the error is flat to within a decision's step."""
    known = sorted(errors)
    if len(known) < 2 or known[0] != 0 or known[-1] != 7:
        raise ValueError(f"errors at codes {known}: codes 0 and 7 are needed")
    return {k: float(np.interp(k, known, [errors[c] for c in known])) for k in range(8)}


def trip_point(ratio: float, error: float, vref: float = VREF) -> float:
    """Output at which the loop decides to pump: (VREF + the comparator's error at TAP) / the tap ratio."""
    return (vref + error) / ratio


def set_point(trip: float, step: float, sag: float) -> float:
    """Mean output of the regulating loop: the decision level, plus half of one transfer's step (the sawtooth's
    mean), less the droop from the decision to the transfer's landing in the CLK-low half, about half a cycle."""
    return trip + step / 2 - sag / 2


def trip_at_load(trip: float, sag_from: float, sag_to: float) -> float:
    """The decision level at another load (V), from one taken on a droop of sag_from a cycle: the first decision
    below finds the output anywhere up to one cycle's droop under the comparator's level, half of it on average,
    so the level moves by half the droop's change. The tap's lag adds lag x the output's mean slope, which is nil
    while the loop regulates (the climb, model.climb, takes it); the trip bench's own is in trip."""
    return trip - (sag_to - sag_from) / 2


def ripple(step: float, sag: float) -> float:
    """Peak-to-peak ripple: one transfer onto the output's capacitance, plus one cycle's droop (the loop's
    one-cycle latency: the decisions find the output anywhere up to one cycle's droop below the trip)."""
    return step + sag


def regulation_cycle(step: float, sag: float, f: float = F_CLK) -> float:
    """Period of the loop's limit cycle (s), one burst and its pause, with a cycle spare for the rounding to
    whole CLK cycles. Pumping in a share sag / step of the cycles: a light load gives one transfer in step / sag
    cycles, a heavy one transfers in a row, each netting step - sag, broken by one pause in step / (step - sag)."""
    if not 0 < sag < step:
        raise ValueError(f"a droop of {sag:g} V against a step of {step:g} V makes no limit cycle")
    return (max(step / sag, step / (step - sag)) + 1) / f


def mean_output(trip: float, vdd: float, p: PumpParams, c_out: float, r_divider: float, i_load: float,
                f: float = F_CLK, n: int = STAGES) -> float:
    """The loop's mean output at a load. While one transfer at the trip outweighs a cycle's droop (the load and
    the divider's current), the loop holds its set point; past that the pump runs every cycle and the output
    sits on the Dickson load line, Voc - Rout (I + VOUT / Rdivider). trip is the decision level at this load's
    droop (trip_at_load)."""
    sag = droop(i_load + trip / r_divider, c_out, f)
    step = transfer(trip, vdd, p, c_out, n)
    if sag <= step:
        return set_point(trip, step, sag)
    r_out = output_resistance(p, f, n)
    return (open_circuit(vdd, p, n) - r_out * i_load) / (1 + r_out / r_divider)


def load_envelope(trip: float, v_min: float, vdd: float, p: PumpParams, c_out: float, r_divider: float,
                  i_ref: float | None = None, f: float = F_CLK, n: int = STAGES) -> float:
    """The largest load (A) at which the mean output (mean_output) stays at v_min or above; 0 if none.

    With a trip that holds at every load (i_ref None) and at v_min or above, the load line reaches v_min first:
    (Voc - v_min) / Rout - v_min / Rdivider; below v_min, the regulating mean trip + (step - sag) / 2 does.
    A trip taken on the droop of i_ref moves down with the load (trip_at_load), and may cross v_min on the way:
    the mean output falls steadily with the load, so the load is found by halving."""

    def mean(load: float) -> float:
        level = trip
        if i_ref is not None:
            level = trip_at_load(trip, droop(i_ref + trip / r_divider, c_out, f),
                                 droop(load + trip / r_divider, c_out, f))
        return mean_output(level, vdd, p, c_out, r_divider, load, f, n)

    if mean(0.0) < v_min:
        return 0.0
    low, high = 0.0, open_circuit(vdd, p, n) / output_resistance(p, f, n)   # at high the load line is at 0 V
    for _ in range(80):
        middle = (low + high) / 2
        if mean(middle) >= v_min:
            low = middle
        else:
            high = middle
    return low


# ----------------------------------------------------------------------------------------------- mismatch

# the kit's mismatch coefficients (sg13g2_moslv_mismatch.lib; resistors_mod.lib, rhigh)
A_VT = {"nmos": 3.9e-3, "pmos": 2.2e-3}          # threshold: V um
A_BETA = {"nmos": 0.005, "pmos": 0.0033}          # current factor: um (relative)
A_RHIGH = 0.052                                    # rhigh sheet, relative, um: 5 % in the kit, 5.2 % seen in a run
RHIGH_NARROWING = 0.04e-6                          # the kit's subcircuit passes w - 0.04 um

# the comparator's matched pairs (ip/tonpump_comp.spice): kind, W, L (m); the input pair is first
COMPARATOR_PAIRS = (
    ("nmos", 4e-6, 1e-6),        # XM1, XM2: input pair
    ("nmos", 1e-6, 0.5e-6),      # XM3, XM4: regenerative nmos
    ("pmos", 1e-6, 0.5e-6),      # XM5, XM6: regenerative pmos
)

# the comparator's integration: the precharged nodes fall this far before the regenerative pair takes over
# (an nmos threshold); the same swing sets the window that the noise bench reads
INTEGRATION_SWING = 0.4

# the divider string (ip/tonpump_dac.spice): segments from VSS to STRTOP (ohm), rhigh 0.5 um wide; tap k sits
# above segment 7 - k
STRING = (1.2e6, 57143.0, 62857.0, 69474.0, 77193.0, 86275.0, 97059.0, 110000.0, 1.32e6, 1.32e6)
STRING_WIDTH = 0.5e-6
STRING_OHM_PER_M = 1360 / 0.42e-6


def pair_sigma(kind: str, w: float, l: float) -> float:
    """Threshold difference of a matched pair of separate instances, one sigma (V): sqrt(2) A / sqrt(W L)."""
    return np.sqrt(2) * A_VT[kind] / np.sqrt(w * l * 1e12)


def comparator_offset_sigma(gm_over_id: float, v_integration: float) -> float:
    """The comparator's input-referred offset, one sigma (V). The input pair's threshold and current-factor
    mismatch count whole; the regenerative pairs', divided by the integration gain (gm / Id) x the integration
    swing, the drop at the precharged nodes when the latch takes over."""
    if gm_over_id <= 0 or v_integration <= 0:
        raise ValueError("the integration gain needs a positive gm / Id and swing")
    kind, w, l = COMPARATOR_PAIRS[0]
    beta = np.sqrt(2) * A_BETA[kind] / np.sqrt(w * l * 1e12) / gm_over_id
    total = pair_sigma(kind, w, l) ** 2 + beta ** 2
    gain = gm_over_id * v_integration
    for kind, w, l in COMPARATOR_PAIRS[1:]:
        total += (pair_sigma(kind, w, l) / gain) ** 2
    return float(np.sqrt(total))


def ratio_sigma(code: int, string: tuple[float, ...] = STRING) -> float:
    """Relative one-sigma spread of tap k's ratio from the rhigh segments' own mismatch."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0..7")
    total = sum(string)
    below = sum(string[: 8 - code])
    var = 0.0
    for index, r in enumerate(string):
        length = r / STRING_OHM_PER_M
        sigma_r = A_RHIGH / np.sqrt((STRING_WIDTH - RHIGH_NARROWING) * length * 1e12)
        weight = (r / below if index < 8 - code else 0.0) - r / total
        var += (weight * sigma_r) ** 2
    return float(np.sqrt(var))


def ratio_shift(code: int, string: tuple[float, ...] = STRING) -> float:
    """Relative shift of tap k's ratio in mismatch runs: the kit's mismatch sections draw each rhigh about
    +1 sigma of its own spread, not about its mean (design notes, R11), so short segments move more."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is outside 0..7")
    total = sum(string)
    below = sum(string[: 8 - code])
    shift = 0.0
    for index, r in enumerate(string):
        length = r / STRING_OHM_PER_M
        sigma_r = A_RHIGH / np.sqrt((STRING_WIDTH - RHIGH_NARROWING) * length * 1e12)
        shift += ((r / below if index < 8 - code else 0.0) - r / total) * sigma_r
    return float(shift)


def trip_sigma(code: int, ratio: float, comparator_sigma: float, vref: float = VREF) -> float:
    """The trip point's spread at the output, one sigma (V): comparator offset and the ratio's spread."""
    at_tap = np.hypot(comparator_sigma, vref * ratio_sigma(code))
    return float(at_tap / ratio)


# ----------------------------------------------------------------------------------------------- noise

BOLTZMANN = 1.380649e-23


def integrate_noise(freq: np.ndarray, density: np.ndarray, f_low: float, f_high: float) -> float:
    """RMS (V) of a noise density (V / sqrt(Hz)) over f_low .. f_high, trapezoids on the log grid's points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("a noise spectrum needs two or more rising frequencies")
    if f_low < freq[0] or f_high > freq[-1] or not f_high > f_low:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the spectrum ({freq[0]:g} to {freq[-1]:g})")
    inside = (freq > f_low) & (freq < f_high)
    fs = np.concatenate(([f_low], freq[inside], [f_high]))
    ps = np.interp(fs, freq, density ** 2)
    return float(np.sqrt(np.sum((ps[1:] + ps[:-1]) * np.diff(fs)) / 2))


def thermal_density(r: float, temp_c: float) -> float:
    """4kTR, as a voltage density (V / sqrt(Hz))."""
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * r))


def tap_source_resistance(ratio: float, r_string: float) -> float:
    """Thevenin resistance at a tap of ratio r on a string of r_string: r (1 - r) R."""
    return ratio * (1 - ratio) * r_string


# ----------------------------------------------------------------------------------------------- wake-up

# sequencing (rtl/tonpump_seq.sv, clkgen): PD falling, then two rising CLK edges through the reset synchroniser
# raise RUN; the comparator decides at each rising edge after that (CKC ~20 ns late), and a pump cycle follows at
# the falling edge, its charge landing in the CLK-low half. The sequencer ignores the first two decisions for
# READY only: clkgen pumps from the first. With BANK = 1, bank B joins at the event that starts READY's count
# (the first counted decision above the set point after one below, taken at the next rising edge) or after
# JOIN_TIMEOUT rising edges with RUN high without it, whichever comes first: the wake-up climbs on bank A alone.
SYNC_EDGES = 2
IGNORED_DECISIONS = 2
READY_CYCLES = 32
JOIN_TIMEOUT = 64      # CLK cycles with RUN high after which bank B joins without a decision above
PD_TO_EDGE = 49e-9     # the decks' phase: PD falls 1 ns after a CLK falling edge, 49 ns before a rising one


@dataclass
class Climb:
    """The loop from PD falling as the model sees it: time (s) and VOUT, cycle by cycle, PHI1's rises, READY's
    rise and bank B's joining (the rising edge from which both banks pump; nan with BANK = 0 or never)."""

    t: np.ndarray
    vout: np.ndarray
    phi1_rises: np.ndarray
    t_ready: float
    t_join: float = float("nan")


def climb(vdd: float, trip: float, p: PumpParams, c_out: float, i_load: float, t_end: float,
          f: float = F_CLK, n: int = STAGES, pd_to_edge: float = PD_TO_EDGE, lag: float = 0.0,
          bank: int = 0, join_timeout: int = JOIN_TIMEOUT) -> Climb:
    """The charge equation integrated one CLK cycle at a time from VOUT = VDD (parked), t = 0 at PD falling.

    Each rising edge from RUN on decides: below the trip, one transfer (Voc - VOUT)(C + Cs) / N lands in the
    CLK-low half that follows; the load (i_load, the string's current included) drains c_out throughout.
    The divider's tap lags a moving output by lag x its slope (lag in s); the trip was taken on the droop, so the
    comparator sees VOUT - lag (slope - droop slope): a climb runs past the trip.
    p is one bank. With bank = 1 the transfers are bank A's until bank B joins (JOIN_TIMEOUT), both banks' after."""
    both = with_bank(p, bank)
    period = 1 / f
    sag = droop(i_load, c_out, f)
    v = vdd
    v_last = vdd
    ts, vs, rises = [0.0], [vdd], []
    edge = pd_to_edge + (SYNC_EDGES - 1) * period      # the first decision with RUN high
    v -= sag * edge / period
    decisions = 0
    below_seen = False
    seen_at = None
    join_at = None
    above_prev = False
    while edge + period <= t_end:
        ts.append(edge)
        vs.append(v)
        # the sequencer samples ABOVE of the previous decision at this edge, once two are past: a counted
        # decision above after a counted one below starts READY's count (and brings bank B in)
        if decisions > IGNORED_DECISIONS and seen_at is None:
            if above_prev and below_seen:
                seen_at = edge
            elif not above_prev:
                below_seen = True
        # RUN rose just after edge SYNC_EDGES: this edge is the decisions-th rising edge with RUN high
        if bank and join_at is None and (seen_at is not None or decisions >= join_timeout):
            join_at = edge
        slope = (v - v_last) / period
        v_last = v
        above = v - lag * (slope + sag / period) > trip
        decisions += 1
        fall = edge + period / 2
        if not above:
            rises.append(fall)
            step = transfer(v - sag / 2, vdd, both if join_at is not None else p, c_out, n)
            ts.append(fall)
            vs.append(v - sag / 2)
            v = v - sag + step
        else:
            v -= sag
        above_prev = above
        edge += period
    ts.append(edge)
    vs.append(v)
    t_ready = seen_at + READY_CYCLES * period if seen_at is not None else float("nan")
    t_join = join_at if join_at is not None else float("nan")
    return Climb(np.array(ts), np.array(vs), np.array(rises), t_ready, t_join)
