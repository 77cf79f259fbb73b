"""Plot VOUT from PD falling, from a setpoint or wakeup run's raw file (make run).

    python3 -m tonpump.plot RAW PNG

The raw file must hold vout, pd and ready; a missing node or an unreadable file exits non-zero.
"""

from __future__ import annotations

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tonpump.measure import MeasureError, crossings, read_raw  # noqa: E402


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


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: python3 -m tonpump.plot RAW PNG [TITLE]", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("VDD", "1.2"))
    title = argv[3] if len(argv) > 3 else "tonpump: VOUT from PD falling"
    try:
        plot(argv[1], argv[2], vdd, title)
    except (MeasureError, OSError) as err:
        print(f"plot: error: {err}", file=sys.stderr)
        return 1
    print(f"plot: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
