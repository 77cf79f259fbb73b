"""tonpump's measurements: set point, ripple, supply current and wake-up from a deck's raw file."""

from __future__ import annotations

import os
import struct
import sys
from dataclasses import dataclass

import numpy as np

MIN_CYCLES = 6           # whole regulation cycles a set-point window must hold
MIN_CYCLES_BANK = 3      # ... with BANK = 1, where each burst moves both banks' charge: as much charge as BANK = 0's 6,
                         # and the window is the run's last 3 (bank B joins at the first decision above, and the
                         # cycle average creeps up by 3 to 7 mV over the first two-bank cycles)
HALVES_AGREE_V = 2e-3    # the window's two halves agree within this, or the output has not settled
WAKE_BAND = 0.02         # wake-up: within 2 % of the final value
FINAL_SPAN_S = 10e-6     # wake-up: the final value is the mean of the last 10 us
CELLS_CODE = 5           # the code at which the setpoint deck runs the sequencer's cells (the idd row's)
CELLS_BANK = 0           # ... and the bank mode: their current does not depend on BANK, so BANK = 1 skips them
CELLS_SETTLE_S = 0.5e-6  # the cells' current is taken from this long after their READY
CELLS_SPAN_S = 1e-6      # over at least this long


class MeasureError(Exception):
    """A measurement that cannot be made: never to be read as a zero."""


# ----------------------------------------------------------------------------------------------- raw files


@dataclass
class Raw:
    """One real (transient) plot of an ngspice raw file: vectors by lower-case name."""

    names: list[str]
    data: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        # ngspice writes a deck's vectors under its own names: `vout` may come out as v(vout), and a current
        # made with `let ivdd = -i(vdd)` as i(ivdd)
        key = name.lower()
        for candidate in (key, f"v({key})", f"i({key})"):
            if candidate in self.data:
                return self.data[candidate]
        raise MeasureError(f"node {name} is not in the raw file (it has: {', '.join(self.names)})")

    @property
    def time(self) -> np.ndarray:
        return self["time"]


def read_raw(path: str) -> Raw:
    """Read the first plot of an ngspice raw file, binary or ASCII, real values only."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as err:
        raise MeasureError(f"cannot read raw file {path}: {err}") from err
    header: dict[str, str] = {}
    names: list[str] = []
    pos = 0
    nvars = npoints = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data (truncated raw file)")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            if nvars is None:
                raise MeasureError(f"{path}: no 'No. Variables' line before the variable list")
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise MeasureError(f"{path}: variable list cut short (truncated raw file)")
                words = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 2:
                    raise MeasureError(f"{path}: unparsed variable line {words!r}")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
            if key.strip() == "No. Variables":
                nvars = int(value)
            elif key.strip() == "No. Points":
                npoints = int(value)
    if nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: header lacks the variable or point count")
    if "complex" in header.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data; a transient plot is expected")
    if npoints < 2:
        raise MeasureError(f"{path}: {npoints} points; the run did not get going")
    if kind == "Binary":
        need = nvars * npoints * 8
        body = blob[pos:]
        if len(body) < need:
            raise MeasureError(
                f"{path}: truncated raw file ({len(body)} of {need} data bytes, {npoints} points announced)"
            )
        values = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    else:
        values = _ascii_values(blob[pos:].decode("latin-1"), nvars, npoints, path)
    data = {name: values[:, i].copy() for i, name in enumerate(names)}
    time = data[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return Raw(names, data)


def _ascii_values(text: str, nvars: int, npoints: int, path: str) -> np.ndarray:
    tokens = text.split()
    values = np.empty((npoints, nvars))
    i = 0
    for p in range(npoints):
        try:
            if int(tokens[i]) != p:
                raise MeasureError(f"{path}: point {p} is numbered {tokens[i]}")
            i += 1
            for v in range(nvars):
                values[p, v] = float(tokens[i].split(",")[0])
                i += 1
        except IndexError as err:
            raise MeasureError(f"{path}: truncated raw file (ends in point {p} of {npoints})") from err
        except ValueError as err:
            raise MeasureError(f"{path}: unparsed value in point {p}: {err}") from err
    return values


# ----------------------------------------------------------------------------------------------- edges


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses level (linear interpolation), rising or falling."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def time_mean(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> float:
    """Time-weighted mean of v over [t0, t1] (trapezoids on the simulator's own points)."""
    if not t1 > t0:
        raise MeasureError(f"empty span {t0:g} to {t1:g} s")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"span {t0:g} to {t1:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0 / (t1 - t0))


def clock_period(t: np.ndarray, clk: np.ndarray, vdd: float) -> float:
    edges = crossings(t, clk, vdd / 2, rising=True)
    if len(edges) < 3:
        raise MeasureError("fewer than 3 CLK edges: no clock period")
    return float(np.median(np.diff(edges)))


def regulation_cycles(phi1_rises: np.ndarray, period: float) -> np.ndarray:
    """Start times of regulation cycles: the first PHI1 rise of each burst, or every rise within a burst that
    never breaks (a pump running without a pause is cycled per CLK cycle)."""
    if len(phi1_rises) == 0:
        return phi1_rises
    gaps = np.diff(phi1_rises)
    burst_start = np.concatenate(([True], gaps > 1.5 * period))
    starts = phi1_rises[burst_start]
    if len(starts) == 1 and len(phi1_rises) > 1:
        return phi1_rises  # one unbroken burst: each CLK cycle is a cycle
    return starts


# ----------------------------------------------------------------------------------------------- figures


@dataclass
class Window:
    starts: np.ndarray   # cycle boundaries: cycle k spans starts[k] .. starts[k + 1]

    @property
    def t0(self) -> float:
        return float(self.starts[0])

    @property
    def t1(self) -> float:
        return float(self.starts[-1])

    @property
    def n(self) -> int:
        return len(self.starts) - 1


def whole_cycles(starts: np.ndarray, t_from: float, t_to: float, min_cycles: int = MIN_CYCLES,
                 last: bool = False) -> Window:
    """The whole regulation cycles between t_from and t_to; with `last`, only the last `min_cycles` of them."""
    inside = starts[(starts >= t_from) & (starts <= t_to)]
    if len(inside) - 1 < min_cycles:
        raise MeasureError(
            f"window {t_from * 1e6:.2f} to {t_to * 1e6:.2f} us holds {max(len(inside) - 1, 0)} whole "
            f"regulation cycles; at least {min_cycles} are needed"
        )
    return Window(inside[-(min_cycles + 1):] if last else inside)


def setpoint(t: np.ndarray, vout: np.ndarray, window: Window) -> float:
    """Mean of VOUT over the window's whole cycles. Settling: the medians of the cycle-averaged values of the
    window's two halves (by cycle count) must agree within 2 mV. Medians, not means: at fast, code 1.5 V, the
    loop settles into bursts of two pump cycles with now and then a single one, whose cycle averages 14 mV lower;
    where those few fall moved the halves' means apart by 2.03 mV with every cycle settled (design notes)."""
    averages = cycle_averages(t, vout, window.starts)
    half = window.n // 2
    first = float(np.median(averages[:half]))
    second = float(np.median(averages[half:]))
    if abs(first - second) > HALVES_AGREE_V:
        raise MeasureError(
            f"the window's halves differ by {abs(first - second) * 1e3:.2f} mV (over 2 mV): not settled"
        )
    return time_mean(t, vout, window.t0, window.t1)


def ripple_pp(t: np.ndarray, vout: np.ndarray, window: Window) -> float:
    span = (t >= window.t0) & (t <= window.t1)
    if not np.any(span):
        raise MeasureError("no points in the ripple window")
    return float(np.max(vout[span]) - np.min(vout[span]))


def cycle_averages(t: np.ndarray, v: np.ndarray, starts: np.ndarray) -> np.ndarray:
    return np.array([time_mean(t, v, float(a), float(b)) for a, b in zip(starts[:-1], starts[1:])])


def wake_time(
    t: np.ndarray,
    vout: np.ndarray,
    starts: np.ndarray,
    t_pd_fall: float,
    band: float = WAKE_BAND,
    final_span: float = FINAL_SPAN_S,
) -> tuple[float, float]:
    """Wake-up time from PD falling, and the final value it was judged against."""
    t_end = float(t[-1])
    if t_end - final_span <= t_pd_fall:
        raise MeasureError("the run is too short for a final value of 10 us after PD falls")
    final = time_mean(t, vout, t_end - final_span, t_end)
    cyc = starts[starts >= t_pd_fall]
    if len(cyc) < 2:
        raise MeasureError("no whole regulation cycle after PD falls")
    averages = cycle_averages(t, vout, cyc)
    outside = np.nonzero(np.abs(averages - final) > band * final)[0]
    if len(outside) == 0:
        first_ok = 0
    else:
        first_ok = int(outside[-1]) + 1
    if first_ok >= len(averages):
        raise MeasureError("the last regulation cycle is still outside the 2 % band: not settled")
    if first_ok > len(averages) - 3:
        raise MeasureError("fewer than 3 settled cycles before the run ends: not shown to stay")
    return float(cyc[first_ok]) - t_pd_fall, final


def worst_corner(values: dict[str, float], lo: float | None = None, hi: float | None = None) -> tuple[str, float]:
    """The corner whose value has the least margin to the limits (negative margin: a miss)."""
    if not values:
        raise MeasureError("no corner values to pick from")
    if lo is None and hi is None:
        raise MeasureError("a worst-corner pick needs a limit")

    def margin(v: float) -> float:
        m = np.inf
        if lo is not None:
            m = min(m, v - lo)
        if hi is not None:
            m = min(m, hi - v)
        return m

    for name, v in values.items():
        if not np.isfinite(v):
            raise MeasureError(f"corner {name}: value {v} is not a number")
    name = min(values, key=lambda k: margin(values[k]))
    return name, values[name]


# ----------------------------------------------------------------------------------------------- benches


def _env_float(name: str, default: float | None = None) -> float:
    value = os.environ.get(name)
    if value is None:
        if default is None:
            raise MeasureError(f"environment variable {name} is not set")
        return default
    return float(value)


def _raw_path(name: str) -> str:
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def cells_current(cells: Raw, vdd: float) -> float:
    """The sequencer's cells' own run: their mean current once their clock is gated, from CELLS_SETTLE_S after
    their READY rises to the end of the run (at least CELLS_SPAN_S of it)."""
    t = cells.time
    ready = crossings(t, cells["ready"], vdd / 2)
    if len(ready) == 0:
        raise MeasureError("the cells' READY never rose: their clock was never gated")
    t0 = float(ready[0]) + CELLS_SETTLE_S
    if float(t[-1]) - t0 < CELLS_SPAN_S:
        raise MeasureError("the cells' run ends too soon after their READY")
    return time_mean(t, cells["iseq"], t0, float(t[-1]))


def bench_setpoint(raw: Raw, vdd: float, cells: Raw | None = None, bank: bool = False) -> dict[str, float]:
    """The macro run's figures; with `cells`, the sequencer's cells' own run on the same inputs, whose current
    once gated is added to the macro's supply current. The window is every whole regulation cycle after READY, at
    least MIN_CYCLES; with `bank` (BANK = 1) the run's last MIN_CYCLES_BANK whole cycles after READY."""
    t = raw.time
    vout = raw["vout"]
    period = clock_period(t, raw["clk"], vdd)
    starts = regulation_cycles(crossings(t, raw["phi1"], vdd / 2), period)
    ready = crossings(t, raw["ready"], vdd / 2)
    if len(ready) == 0:
        raise MeasureError("READY never rose: no set-point window")
    if bank:
        window = whole_cycles(starts, float(ready[0]), float(t[-1]), MIN_CYCLES_BANK, last=True)
    else:
        window = whole_cycles(starts, float(ready[0]), float(t[-1]))
    figures = {
        "vavg": setpoint(t, vout, window),
        "ripple_pp": ripple_pp(t, vout, window) * 1e3,
        "cycles": float(window.n),
    }
    idd = time_mean(t, raw["ivdd"], window.t0, window.t1)
    if cells is not None:
        i_cells = cells_current(cells, vdd)
        figures["idd_cells"] = i_cells * 1e6
        idd += i_cells
    figures["idd"] = idd * 1e6
    pload = time_mean(t, vout * raw["iload"], window.t0, window.t1)
    psupply = vdd * idd
    figures["efficiency"] = 100.0 * pload / psupply if psupply > 0 else float("nan")
    if not np.isfinite(figures["efficiency"]):
        raise MeasureError("supply power is not positive: no efficiency")
    return figures


def bench_wakeup(raw: Raw, vdd: float) -> dict[str, float]:
    t = raw.time
    vout = raw["vout"]
    period = clock_period(t, raw["clk"], vdd)
    starts = regulation_cycles(crossings(t, raw["phi1"], vdd / 2), period)
    pd_fall = crossings(t, raw["pd"], vdd / 2, rising=False)
    if len(pd_fall) == 0:
        raise MeasureError("PD never fell")
    t_wake, final = wake_time(t, vout, starts, float(pd_fall[0]))
    return {"t_wake": t_wake * 1e6, "vfinal": final}


def main(argv: list[str]) -> int:
    benches = ("setpoint", "wakeup")
    if len(argv) < 2 or argv[1] not in benches:
        print(f"usage: python3 -m tonpump.measure {{{'|'.join(benches)}}} [RAW]", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        path = argv[2] if len(argv) > 2 else _raw_path(f"{bench}.raw")
        vdd = _env_float("SIGNOFF_VDD", None) if "SIGNOFF_VDD" in os.environ else _env_float("VDD", 1.2)
        if bench == "setpoint":
            cells = os.path.join(os.path.dirname(path), "setpoint_cells.raw")
            code = os.environ.get("SIGNOFF_CODE")
            bank = float(os.environ.get("SIGNOFF_BANK", CELLS_BANK))
            if code is not None and float(code) == CELLS_CODE and bank == CELLS_BANK:
                figures = bench_setpoint(read_raw(path), vdd, read_raw(cells))
            else:
                figures = bench_setpoint(read_raw(path), vdd, bank=bank > 0.5)
        else:
            figures = bench_wakeup(read_raw(path), vdd)
    except MeasureError as err:
        print(f"measure {bench}: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
