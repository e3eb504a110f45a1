"""Time taken by each bench of a sign-off run, summed over its corners and samples.

A deck run is one single-threaded ngspice process, so the time from writing its deck (run.sp)
to the last write of its log (run.log) stands for its CPU time. A command run is timed the same
way from its command line (command.log.cmd) to its log (command.log), which is its wall time.
"""

import os
import sys


RUN_FILES = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    for start_name, log_name in RUN_FILES:
        start = os.path.join(folder, start_name)
        log = os.path.join(folder, log_name)
        if os.path.isfile(start) and os.path.isfile(log):
            return max(0.0, os.path.getmtime(log) - os.path.getmtime(start))
    return None


def bench_times(spec_folder):
    if not os.path.isdir(spec_folder):
        raise FileNotFoundError(f"no sign-off run folder {spec_folder}")
    times = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        total, runs = 0.0, 0
        for root, _, files in os.walk(path):
            seconds = run_seconds(root)
            if seconds is not None:
                total += seconds
                runs += 1
        if runs:
            times[bench] = (total, runs)
    if not times:
        raise FileNotFoundError(f"no bench runs under {spec_folder}")
    return times


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kenduo"
    try:
        times = bench_times(os.path.join(folder, "spec"))
    except FileNotFoundError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print("bench        runs   seconds (summed over corners and samples; deck runs are single-thread"
          " ngspice, command runs their wall time)")
    for bench, (total, runs) in times.items():
        print(f"{bench:12s} {runs:4d} {total:9.1f}")
    print(f"{'total':12s} {sum(r for _, r in times.values()):4d} {sum(t for t, _ in times.values()):9.1f}")


if __name__ == "__main__":
    main()
