#!/usr/bin/env python3
"""ZEBIN bench times for the CI log.

A run's time is mtime(run.log) - mtime(run.sp) in OUT/spec/BENCH/RUN: signoff writes the deck before
ngspice starts and ngspice writes its log last. A command bench's run is timed the same way from
command.log.cmd (written before the command starts) to command.log. The times are estimates, to the
file system's resolution, and the header says so.

Usage: bench_times.py OUT        (e.g. build/signoff/zebin)
Exits non-zero if OUT/spec is missing, holds no bench, or a run folder lacks both pairs (run.sp and
run.log, command.log.cmd and command.log) or holds only half of one.
"""
import os
import sys


def bench_times(out):
    """Return {bench: [run seconds, ...]}; raise ValueError on a missing or garbled input."""
    spec = os.path.join(out, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"no folder {spec}: was signoff run?")
    times = {}
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        runs = []
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            if not os.path.isdir(rdir):
                continue
            # take the deck's pair, else the command's
            sp, log = os.path.join(rdir, "run.sp"), os.path.join(rdir, "run.log")
            if not (os.path.isfile(sp) or os.path.isfile(log)):
                sp, log = os.path.join(rdir, "command.log.cmd"), os.path.join(rdir, "command.log")
            if not (os.path.isfile(sp) and os.path.isfile(log)):
                raise ValueError(f"{rdir}: no complete pair of run.sp and run.log or command.log.cmd and command.log")
            dt = os.path.getmtime(log) - os.path.getmtime(sp)
            if dt < 0:
                raise ValueError(f"{rdir}: run.log is older than run.sp")
            runs.append(dt)
        if runs:
            times[bench] = runs
    if not times:
        raise ValueError(f"{spec} holds no bench run")
    return times


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[1])
    except ValueError as err:
        print(f"bench_times: {err}", file=sys.stderr)
        return 1
    print("bench times (from run file times; seconds a run: ngspice on one thread for a deck, the whole command for a command bench):")
    for bench, runs in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        print(f"  {bench:10s} {len(runs):3d} runs  {sum(runs):8.1f} s in all  longest {max(runs):7.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
