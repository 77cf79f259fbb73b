"""R11: run a deck on signoff's netlist with the mismatch of some blocks switched off.

    python3 sweeps/r11_deck.py DECK [CELL ...]

A command bench (design review R11). It takes signoff's header ($SIGNOFF_HEADER: the kit's sections, seed,
temperature, vdd), cells ($SIGNOFF_NETLIST) and, for a deck that uses them, the kit's standard cells. It gives
every kit device inside each named CELL the instance parameter mm_ok=0 (the kit's own switch: rhigh, cap_cmim and
the sg13 MOS subcircuits draw no mismatch then), and runs DECK on that netlist in $SIGNOFF_DIR. It prints the
deck's `name = number` lines and exits non-zero when ngspice fails or prints none.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys

KIT_DEVICES = ("rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def without_mismatch(netlist: str, cells: set[str]) -> tuple[str, int]:
    """The netlist with mm_ok=0 on each kit device inside the named subcircuits, and how many were changed."""
    out, inside, changed = [], None, 0
    for line in netlist.splitlines():
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"]:
            inside = low[1] if low[1] in cells else None
        elif low[:1] == [".ends"]:
            inside = None
        elif inside and words and low[0].startswith("x") and any(d in low for d in KIT_DEVICES):
            line += " mm_ok=0"
            changed += 1
        out.append(line)
    return "\n".join(out) + "\n", changed


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    deck, cells = argv[1], {c.lower() for c in argv[2:]}
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist, changed = without_mismatch(f.read(), cells)
    if cells and changed == 0:
        print(f"r11_deck: no kit device found in {sorted(cells)}", file=sys.stderr)
        return 1
    with open(deck) as f:
        title, *body = f.read().splitlines()
    cells_path = os.path.join(run_dir, "cells_mm.spice")
    with open(cells_path, "w") as f:
        f.write(netlist)
    run_sp = os.path.join(run_dir, "r11_run.sp")
    includes = [os.environ["SIGNOFF_HEADER"], cells_path]
    # the kit's standard cells, for a deck that clocks through a kit buffer
    if any("sg13g2_" in line.split("*")[0].lower() for line in body if line.lower().startswith("x")):
        includes.append(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS))
    with open(run_sp, "w") as f:
        f.write(title + "\n" + "".join(f".include {path}\n" for path in includes))
        f.write("\n".join(body) + "\n")
    proc = subprocess.run(["ngspice", "-b", run_sp], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "r11_ngspice.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    figures = [l for l in proc.stdout.splitlines() if re.match(r"^[a-z_0-9]+ = [-+0-9.eE]+$", l.strip())]
    print(f"devices_without_mismatch = {changed}")
    for line in figures:
        print(line.strip())
    errors = [l for l in proc.stdout.splitlines() if l.lower().startswith("error")]
    if proc.returncode != 0 or not figures or errors:
        print("\n".join(errors[:5]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
