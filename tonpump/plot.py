"""The macro's plots: VOUT from PD falling (make run), and the datasheet's curves from a signoff run."""

from __future__ import annotations

import csv
import glob
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from tonpump.measure import (  # noqa: E402
    MeasureError,
    clock_period,
    crossings,
    read_raw,
    regulation_cycles,
    whole_cycles,
)

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}


def plot(raw_path: str, png_path: str, vdd: float, title: str) -> None:
    raw = read_raw(raw_path)
    t = raw.time
    pd_fall = crossings(t, raw["pd"], vdd / 2, rising=False)
    if len(pd_fall) == 0:
        raise MeasureError("PD never fell: nothing to plot from PD falling")
    t0 = float(pd_fall[0])
    keep = t >= t0
    x = (t[keep] - t0) * 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(x, raw["vout"][keep], lw=0.8, label="VOUT")
    ready = crossings(t, raw["ready"], vdd / 2)
    if len(ready):
        ax.axvline((float(ready[0]) - t0) * 1e6, color="tab:green", ls="--", lw=0.8, label="READY rises")
    ax.set_xlabel("time from PD falling (us)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
    fig.savefig(png_path)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------- datasheet


def corner_vdd(limits: str = "signoff/tonpump.limits.toml") -> dict[str, float]:
    with open(limits, "rb") as f:
        return {c["name"]: float(c["vdd"]) for c in tomllib.load(f)["corner"]}


def read_values(spec_dir: str) -> list[dict[str, str]]:
    path = os.path.join(spec_dir, "values.csv")
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


def value(rows: list[dict[str, str]], row: str, where: str) -> float:
    for r in rows:
        if r["row"] == row and r["where"] == where:
            return float(r["value"])
    raise MeasureError(f"values.csv has no row {row} at '{where}'")


def run_figures(log: str) -> dict[str, float]:
    """The `name = number` lines of a run's log (echoed figures only, not ngspice's meas lines)."""
    figures = {}
    with open(log) as f:
        for line in f:
            m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", line)
            if m:
                figures[m.group(1)] = float(m.group(2))
    return figures


def _finish(fig, ax, png: str, source: str) -> None:
    ax.grid(True, lw=0.3)
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png)
    plt.close(fig)
    print(f"plot: {png}")


def plot_setpoint(rows, model: dict[str, list[float]], png: str, source: str) -> None:
    """Set point error against code: transistors (cycle average, trip point) and the model."""
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    codes = np.arange(8)
    targets = 1.5 + 0.1 * codes
    ax.fill_between([-0.3, 7.3], -4, 4, color="0.93", label="+-4 % (specification)")
    for corner in CORNERS:
        pts = []
        for code, row in ((0, "vout_1v5"), (7, "vout_2v2")):
            pts.append((code, value(rows, row, f"{corner} code={code}")))
        if corner == "typ":
            pts.append((5, value(rows, "regulation_typ", "typ code=5")))
        x = np.array([p[0] for p in pts])
        y = np.array([p[1] for p in pts])
        ax.plot(x, 100 * (y / targets[x] - 1), "o", color=COLOURS[corner], ms=5,
                label=f"transistors, {corner}")
        if corner in model:
            ax.plot(codes, 100 * (np.array(model[corner]) / targets - 1), "-", color=COLOURS[corner], lw=1,
                    label=f"model, {corner}")
    trips = [value(rows, "trip_codes", f"typ code={c}") for c in codes]
    ax.plot(codes, 100 * np.array(trips) * 1e-3 / 0.6, "x", color="0.3", ms=5,
            label="trip error at TAP, typ (mismatch bench)")
    ax.set_xlabel("code (target 1.5 V + 0.1 V x code)")
    ax.set_ylabel("set point error (%)")
    ax.set_xlim(-0.3, 7.3)
    ax.set_ylim(-4.5, 4.5)
    ax.legend(fontsize=6, ncol=2, loc="lower left")
    ax.set_title("Cycle-averaged output against code, 1 uA", fontsize=9)
    _finish(fig, ax, png, source)


def plot_wakeup(spec_dir: str, vdd: dict[str, float], png: str, source: str) -> None:
    """VOUT from PD falling at code 2.0 V, three corners."""
    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    for corner in CORNERS:
        raw = read_raw(_one(spec_dir, f"wakeup/{corner}_code_5/wakeup.raw"))
        t = raw.time
        pd_fall = crossings(t, raw["pd"], vdd[corner] / 2, rising=False)
        if len(pd_fall) == 0:
            raise MeasureError(f"wakeup at {corner}: PD never fell")
        t0 = float(pd_fall[0])
        keep = t >= t0
        ax.plot((t[keep] - t0) * 1e6, raw["vout"][keep], lw=0.7, color=COLOURS[corner], label=corner)
        ready = crossings(t, raw["ready"], vdd[corner] / 2)
        if len(ready):
            ax.axvline((float(ready[0]) - t0) * 1e6, color=COLOURS[corner], ls=":", lw=0.8)
    ax.axhspan(2.0 * 0.98, 2.0 * 1.02, color="0.9", label="2.0 V +-2 %")
    ax.set_xlim(0, 20)
    ax.set_xlabel("time from PD falling (us); dotted: READY rises")
    ax.set_ylabel("VOUT (V)")
    ax.set_title("Wake-up, code 2.0 V, 1 uA + 20 pF", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    _finish(fig, ax, png, source)


def _window(raw, vdd: float, what: str):
    t = raw.time
    period = clock_period(t, raw["clk"], vdd)
    starts = regulation_cycles(crossings(t, raw["phi1"], vdd / 2), period)
    ready = crossings(t, raw["ready"], vdd / 2)
    if len(ready) == 0:
        raise MeasureError(f"{what}: READY never rose")
    return whole_cycles(starts, float(ready[0]), float(t[-1]))


def plot_ripple(rows, spec_dir: str, vdd: dict[str, float], png: str, source: str) -> None:
    """The loop's limit cycle at fast, the worst corner (codes 0 and 7), and the ripple at every corner against
    its limit."""
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    for code, style in ((0, "-"), (7, "--")):
        raw = read_raw(_one(spec_dir, f"setpoint/fast_code_{code}/setpoint.raw"))
        t, vout = raw.time, raw["vout"]
        window = _window(raw, vdd["fast"], f"setpoint fast code {code}")
        keep = (t >= window.t0) & (t <= window.t0 + 6e-6)
        mean = float(np.mean(vout[(t >= window.t0) & (t <= window.t1)]))
        ax.plot((t[keep] - window.t0) * 1e6, (vout[keep] - mean) * 1e3, style, lw=0.8,
                label=f"code {code} ({1.5 + 0.1 * code:.1f} V)")
    ax.set_xlabel("time from a regulation cycle's start (us)")
    ax.set_ylabel("VOUT - its mean (mV)")
    ax.set_title("Limit cycle at fast, 1 uA", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    width = 0.35
    for k, code in enumerate((0, 7)):
        values = [value(rows, "ripple", f"{corner} code={code}") for corner in CORNERS]
        bx.bar(np.arange(3) + (k - 0.5) * width, values, width, label=f"code {code}",
               color=("tab:blue", "tab:cyan")[k])
    bx.axhline(100, color="k", lw=1, label="limit 100 mV")
    bx.axhline(50, color="k", lw=0.8, ls=":", label="stretch 50 mV")
    bx.set_xticks(np.arange(3), CORNERS)
    bx.set_ylabel("ripple, peak to peak (mV)")
    bx.set_title("Ripple by corner", fontsize=9)
    bx.legend(fontsize=6)
    _finish(fig, bx, png, source)


def plot_mismatch(rows, spec_dir: str, png: str, source: str) -> None:
    """The 30 seeded samples' trip point at code 2.2 V."""
    trips = []
    for log in sorted(glob.glob(os.path.join(spec_dir, "mismatch", "typ_sample_*", "run.log"))):
        figures = run_figures(log)
        if "vtrip" not in figures:
            raise MeasureError(f"{log} has no vtrip")
        trips.append(figures["vtrip"])
    if len(trips) < 2:
        raise MeasureError("fewer than two mismatch samples")
    lo = value(rows, "vout_2v2_3sigma", "typ, 3sigma of 30 samples")
    trips = np.array(trips)
    fig, ax = plt.subplots(figsize=(6.0, 3.0), dpi=100)
    ax.hist(trips, bins=12, color="tab:blue", alpha=0.7, label=f"{len(trips)} samples, typ")
    mean, sigma = float(np.mean(trips)), float(np.std(trips, ddof=1))
    for x in (mean - 3 * sigma, mean + 3 * sigma):
        ax.axvline(x, color="tab:blue", ls="--", lw=0.8)
    for x in (2.2 * 0.94, 2.2 * 1.06):
        ax.axvline(x, color="k", lw=1)
    ax.set_xlabel(f"VOUT at the first ABOVE, code 2.2 V (V); dashed: mean +-3 sigma ({lo:.4f} V low); "
                  "black: +-6 %")
    ax.xaxis.label.set_size(7)
    ax.set_ylabel("samples")
    ax.set_title("Set point spread from comparator and divider mismatch", fontsize=9)
    ax.legend(fontsize=7)
    _finish(fig, ax, png, source)


def plot_idd(rows, spec_dir: str, png: str, source: str) -> None:
    """Supply current by block at typ, code 2.0 V (the row's point), and the macro's supply current at every
    corner and code run, against the 25 uA limit."""
    figures = run_figures(_one(spec_dir, "setpoint/typ_code_5/run.log"))
    blocks = ["clkdrv", "pump", "clkgen", "comp", "dac", "park"]
    missing = [b for b in blocks if f"i_{b}_ua" not in figures]
    if missing:
        raise MeasureError(f"setpoint typ code 5: no current for {', '.join(missing)}")
    values = [figures[f"i_{b}_ua"] for b in blocks]
    cells = _figure(spec_dir, "setpoint/typ_code_5/run.log", "idd_cells")
    values.append(cells)
    labels = blocks + ["sequencer cells"]
    total = value(rows, "idd", "typ code=5")
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(7.6, 3.2), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    bars = ax.barh(labels[::-1], values[::-1], color="tab:blue")
    for bar, v in zip(bars, values[::-1]):
        ax.text(bar.get_width() + 0.05, bar.get_y() + bar.get_height() / 2, f"{v:.3g} uA", va="center",
                fontsize=7)
    ax.set_xlabel("mean current after READY (uA)")
    ax.set_xlim(0, max(values) * 1.3)
    ax.set_title(f"By block, typ, code 2.0 V: idd {total:.2f} uA", fontsize=9)
    ax.grid(True, lw=0.3)
    points = []
    for corner in CORNERS:
        for code in (0, 7):
            points.append((f"{corner}\n{code}", _figure(spec_dir, f"setpoint/{corner}_code_{code}/run.log", "idd")))
    points.insert(1, ("typ\n5", total))
    bx.bar(range(len(points)), [p[1] for p in points], color="tab:blue")
    bx.set_xticks(range(len(points)), [p[0] for p in points], fontsize=6)
    bx.axhline(25, color="k", lw=1, label="limit 25 uA (typ, code 5)")
    bx.set_ylabel("supply current (uA)")
    bx.set_title("By corner and code (cells at typ, 5 only)", fontsize=9)
    bx.legend(fontsize=6)
    _finish(fig, bx, png, source)


# the load envelope's transistor points at code 2.2 V, slow: (row, its load in uA, its lower limit in V, BANK)
ENVELOPE_POINTS = (("vout_2v2_2ua", 2.0, 2.112, 0), ("bank_vout_2v2_15ua", 15.0, 2.112, 1))


def _value_at(rows, row: str, corner: str) -> float:
    """A row's value at a corner, whatever its `at` (a row that stands at one point of each corner)."""
    hits = [r for r in rows if r["row"] == row and r["where"].split()[0] == corner]
    if len(hits) != 1:
        raise MeasureError(f"values.csv has {len(hits)} values of row {row} at {corner}, not one")
    return float(hits[0]["value"])


def plot_load_envelope(rows, png: str, source: str) -> None:
    """The model's load envelope: the largest load that each code holds within -4 % of its target, BANK = 0 and
    1, at each corner, from the fitted pump and the divider's current (rows model_load_bB_cK); and the
    transistors' points at code 2.2 V, slow: 2 uA at BANK = 0 (vout_2v2_2ua, the setpoint bench) and 15 uA at
    BANK = 1 (bank_vout_2v2_15ua, the modelbank bench), filled where the cycle-averaged output held -4 %."""
    fig, ax = plt.subplots(figsize=(6.0, 4.6), dpi=100)
    targets = 1.5 + 0.1 * np.arange(8)
    for corner in CORNERS:
        for bank, style in ((0, "-o"), (1, "--s")):
            loads = [value(rows, f"model_load_b{bank}_c{k}", corner) for k in range(8)]
            ax.plot(targets, loads, style, color=COLOURS[corner], lw=1, ms=3,
                    label=f"model, BANK = {bank}, {corner}")
    for row, load, v_min, bank in ENVELOPE_POINTS:
        vavg = _value_at(rows, row, "slow")
        held = vavg >= v_min
        ax.plot([2.2], [load], "D", ms=7, color=COLOURS["slow"], mfc=COLOURS["slow"] if held else "none", mew=1.5,
                label=f"transistors, BANK = {bank}, slow: {load:g} uA, {vavg:.4f} V "
                      f"({'held' if held else 'missed'} -4 %)")
    ax.set_xlabel("target (V)")
    ax.set_ylabel("largest load held within -4 % (uA)")
    ax.set_xlim(1.45, 2.25)
    ax.set_ylim(bottom=0)
    ax.set_title("Load envelope: model by corner, transistors at code 2.2 V, slow", fontsize=9)
    ax.legend(fontsize=6, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    _finish(fig, ax, png, source)


def _figure(spec_dir: str, pattern: str, name: str) -> float:
    """A figure printed by a run's deck (run.log) or by its measure (post.log, beside it)."""
    log = _one(spec_dir, pattern)
    figures = run_figures(log)
    post = os.path.join(os.path.dirname(log), "post.log")
    if os.path.exists(post):
        figures.update(run_figures(post))
    if name not in figures:
        raise MeasureError(f"{pattern} has no {name}")
    return figures[name]


def model_setpoints(rows) -> dict[str, list[float]]:
    """The model bench's predicted set points at the eight codes, by corner (none if the run has no model)."""
    found: dict[str, dict[int, float]] = {}
    for r in rows:
        m = re.match(r"^model_vout_(\d)$", r["row"])
        if m:
            corner = r["where"].split()[0]
            found.setdefault(corner, {})[int(m.group(1))] = float(r["value"])
    return {c: [v[k] for k in range(8)] for c, v in found.items() if len(v) == 8}


def _one(spec_dir: str, pattern: str) -> str:
    hits = sorted(glob.glob(os.path.join(spec_dir, pattern)))
    if not hits:
        raise MeasureError(f"no {pattern} under {spec_dir}")
    return hits[0]


def datasheet(spec_dir: str, out_dir: str, source: str, bank_dir: str | None = None) -> None:
    """The datasheet's plots from CI's run (spec_dir); bank_dir, the second bank's sweep (sweeps/bank.toml), adds
    its rows (the 15 uA point of the load envelope)."""
    rows = read_values(spec_dir)
    if bank_dir is not None:
        rows = rows + read_values(bank_dir)
    vdd = corner_vdd()
    os.makedirs(out_dir, exist_ok=True)
    plot_setpoint(rows, model_setpoints(rows), os.path.join(out_dir, "ds_setpoint.png"), source)
    plot_wakeup(spec_dir, vdd, os.path.join(out_dir, "ds_wakeup.png"), source)
    plot_ripple(rows, spec_dir, vdd, os.path.join(out_dir, "ds_ripple.png"), source)
    plot_mismatch(rows, spec_dir, os.path.join(out_dir, "ds_mismatch.png"), source)
    plot_idd(rows, spec_dir, os.path.join(out_dir, "ds_idd.png"), source)
    plot_load_envelope(rows, os.path.join(out_dir, "ds_load_envelope.png"), source)


def main(argv: list[str]) -> int:
    usage = ("usage: python3 -m tonpump.plot RAW PNG [TITLE]\n"
             "       python3 -m tonpump.plot datasheet SPEC_DIR OUT_DIR SOURCE [BANK_SPEC_DIR]")
    try:
        if len(argv) in (5, 6) and argv[1] == "datasheet":
            datasheet(argv[2], argv[3], argv[4], argv[5] if len(argv) == 6 else None)
            return 0
        if len(argv) < 3 or argv[1] == "datasheet":
            print(usage, file=sys.stderr)
            return 2
        vdd = float(os.environ.get("VDD", "1.2"))
        title = argv[3] if len(argv) > 3 else "tonpump: VOUT from PD falling"
        plot(argv[1], argv[2], vdd, title)
    except (MeasureError, OSError, KeyError, ValueError) as err:
        print(f"plot: error: {err}", file=sys.stderr)
        return 1
    print(f"plot: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
