"""Synthetic waveforms and ngspice-format raw files written by the project for its measurement tests.

The raw files are written at test time (no waveform is committed), in ngspice's own layout: a text header,
then 'Binary:' with little-endian doubles point by point, or 'Values:' with one number a line.
"""

from __future__ import annotations

import numpy as np


def write_raw(path, vectors: dict[str, np.ndarray], binary: bool = True) -> None:
    names = list(vectors)
    npoints = len(vectors[names[0]])
    lines = [
        "Title: tonpump test case",
        "Date: (written by tests/cases/waveforms.py)",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {npoints}",
        "Variables:",
    ]
    for i, name in enumerate(names):
        kind = "time" if i == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{i}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[n], dtype=float) for n in names])
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(lines) + "\nBinary:\n").encode())
            f.write(table.astype("<f8").tobytes())
        else:
            f.write(("\n".join(lines) + "\nValues:\n").encode())
            for p, row in enumerate(table):
                f.write(f" {p}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    f.write(f"\t{value:.15e}\n".encode())


def clock(t: np.ndarray, period: float, vdd: float, delay: float = 0.0) -> np.ndarray:
    """A 50 % square clock, high in the first half of each period after delay."""
    phase = np.mod(t - delay, period)
    return np.where((t >= delay) & (phase < period / 2), vdd, 0.0)


def time_axis(t_end: float, step: float) -> np.ndarray:
    return np.arange(0.0, t_end + step / 2, step)
