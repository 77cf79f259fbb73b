"""Run time of each bench in signoff's run folders: python3 -m tonpump.runtimes build/signoff/NAME ...

A run folder is one simulation (a deck's run.log.cmd) or one command bench's run (command.log.cmd), written when
the run starts; its time is the last write below the folder less that start. Each runs single-threaded, so its
wall time is its CPU time. Summed by bench, in minutes, with the longest run and the budget's totals.
"""
import os
import sys

RUN_LIMIT_MIN = 20.0       # no single run over this
SIM_LIMIT_MIN = 150.0      # all simulation, spec and faults together
FAULT_LIMIT_MIN = 5.0      # the faults' reruns


def run_seconds(folder, start_file):
    t0 = os.path.getmtime(os.path.join(folder, start_file))
    t1 = t0
    for dirpath, _dirs, files in os.walk(folder):
        for name in files:
            t1 = max(t1, os.lstat(os.path.join(dirpath, name)).st_mtime)  # a link's own time (d_cosim links the shared vvp)
    return t1 - t0


def bench_times(root):
    """{(config, bench): [seconds of each run]} for every run folder under root."""
    out = {}
    name = os.path.basename(os.path.normpath(root))
    for dirpath, dirs, files in os.walk(root):
        if "command.log.cmd" in files:
            start = "command.log.cmd"
        elif "run.log.cmd" in files and "run.sp" in files:
            start = "run.log.cmd"
        else:
            continue
        rel = os.path.relpath(dirpath, root).split(os.sep)
        # spec/BENCH/CORNER or faults/FAULT/.../BENCH/CORNER: the bench is the folder above the run's
        bench = rel[-2] if len(rel) >= 2 else rel[0]
        if rel[0] != "spec":
            bench = rel[0] + ":" + bench
        out.setdefault((name, bench), []).append(run_seconds(dirpath, start))
    return out


def main(roots):
    rows = {}
    for root in roots:
        if not os.path.isdir(root):
            print(f"runtimes: no run folder {root}", file=sys.stderr)
            return 1
        rows.update(bench_times(root))
    if not rows:
        print("runtimes: no runs found", file=sys.stderr)
        return 1
    print(f"{'configuration':<16} {'bench':<28} {'runs':>5} {'minutes':>8} {'longest':>8}")
    for (cfg, bench), secs in sorted(rows.items()):
        print(f"{cfg:<16} {bench:<28} {len(secs):>5} {sum(secs) / 60:>8.1f} {max(secs) / 60:>8.1f}")
    total = sum(sum(s) for s in rows.values()) / 60
    faults = sum(sum(s) for (_c, b), s in rows.items() if b.startswith("faults:")) / 60
    longest = max(max(s) for s in rows.values()) / 60
    runs = sum(len(s) for s in rows.values())
    print(f"{'all':<16} {'':<28} {runs:>5} {total:>8.1f} {longest:>8.1f}")
    print(f"simulation {total:.1f} CPU-min (limit {SIM_LIMIT_MIN:.0f}), faults {faults:.1f} (limit "
          f"{FAULT_LIMIT_MIN:.0f}), longest run {longest:.1f} min (limit {RUN_LIMIT_MIN:.0f})")
    over = [f"{b} {max(s) / 60:.1f} min" for (_c, b), s in sorted(rows.items()) if max(s) / 60 > RUN_LIMIT_MIN]
    if total > SIM_LIMIT_MIN or faults > FAULT_LIMIT_MIN or over:
        print("runtimes: over the CI budget: " + ", ".join(
            ([f"simulation {total:.1f} CPU-min"] if total > SIM_LIMIT_MIN else [])
            + ([f"faults {faults:.1f} CPU-min"] if faults > FAULT_LIMIT_MIN else [])
            + over))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
