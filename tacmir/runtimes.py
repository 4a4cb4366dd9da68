"""Run time of each bench in a sign-off run"""

import os
import sys


def bench_minutes(spec_folder):
    """Sum over each bench's runs of the time from its command file to its last output.
    Every run is one ngspice or Python process on one thread, so this is close to its
    CPU time when the machine is not oversubscribed."""
    if not os.path.isdir(spec_folder):
        raise SystemExit(f"runtimes: no folder {spec_folder}")
    totals = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = 0
        seconds = 0.0
        for run in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, run)
            names = os.listdir(folder)
            starts = [os.path.getmtime(os.path.join(folder, n)) for n in names if n.endswith(".cmd")]
            if not starts:
                raise SystemExit(f"runtimes: no command file in {folder}")
            end = max(os.path.getmtime(os.path.join(folder, n)) for n in names)
            seconds += end - min(starts)
            runs += 1
        totals[bench] = (runs, seconds / 60)
    return totals


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tacmir/spec"
    totals = bench_minutes(folder)
    print("bench      runs  minutes")
    for bench, (runs, minutes) in totals.items():
        print(f"{bench:10s} {runs:4d}  {minutes:7.1f}")
    print(f"{'total':10s} {sum(r for r, _ in totals.values()):4d}  {sum(m for _, m in totals.values()):7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
