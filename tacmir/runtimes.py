"""Run time of each bench in a sign-off run"""

import glob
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


def spec_folders(signoff_folder, configurations):
    """Each configuration's spec folder and each of its faults' reruns, labelled."""
    folders = []
    for name in configurations:
        main = os.path.join(signoff_folder, name, "spec")
        if not os.path.isdir(main):
            raise SystemExit(f"runtimes: no folder {main}")
        folders.append((name, main))
        for fault in sorted(glob.glob(os.path.join(signoff_folder, name, "faults", "*", "run", "spec"))):
            folders.append((f"{name} fault {fault.split(os.sep)[-3]}", fault))
    return folders


def main():
    signoff_folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    configurations = sys.argv[2:] or ["tacmir", "slice"]
    grand_runs = 0
    grand_minutes = 0.0
    print(f"{'configuration':40s} {'bench':12s} runs  minutes")
    for label, folder in spec_folders(signoff_folder, configurations):
        for bench, (runs, minutes) in bench_minutes(folder).items():
            print(f"{label:40s} {bench:12s} {runs:4d}  {minutes:7.1f}")
            grand_runs += runs
            grand_minutes += minutes
    print(f"{'total':40s} {'':12s} {grand_runs:4d}  {grand_minutes:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
