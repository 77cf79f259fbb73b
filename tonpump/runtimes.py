"""Run time of each bench in signoff's run folders: python3 -m tonpump.runtimes build/signoff/NAME ...

Each simulation runs single-threaded in its own folder, SPEC/BENCH/CORNER[_AT]/ (faults under faults/); its time
is the last write in the folder less the write of its deck, run.sp. Summed by bench, in minutes.
"""
import os
import sys


def run_seconds(folder):
    deck = os.path.join(folder, "run.sp")
    t0 = os.path.getmtime(deck)
    t1 = max(os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder))
    return max(0.0, t1 - t0)


def bench_times(root):
    """{(config, bench): [seconds of each run]} for every run folder under root."""
    out = {}
    name = os.path.basename(os.path.normpath(root))
    for dirpath, _dirs, files in os.walk(root):
        if "run.sp" not in files:
            continue
        rel = os.path.relpath(dirpath, root).split(os.sep)
        # spec/BENCH/CORNER or faults/FAULT/.../BENCH/CORNER: the bench is the folder above the run's
        bench = rel[-2] if len(rel) >= 2 else rel[0]
        if rel[0] != "spec":
            bench = rel[0] + ":" + bench
        out.setdefault((name, bench), []).append(run_seconds(dirpath))
    return out


def main(roots):
    rows = {}
    for root in roots:
        if not os.path.isdir(root):
            print(f"runtimes: no run folder {root}", file=sys.stderr)
            return 1
        rows.update(bench_times(root))
    total = 0.0
    print(f"{'configuration':<16} {'bench':<28} {'runs':>5} {'minutes':>8}")
    for (cfg, bench), secs in sorted(rows.items()):
        total += sum(secs)
        print(f"{cfg:<16} {bench:<28} {len(secs):>5} {sum(secs) / 60:>8.1f}")
    print(f"{'all':<16} {'':<28} {sum(len(s) for s in rows.values()):>5} {total / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
