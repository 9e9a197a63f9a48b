"""Progress of a long sign-off simulation: a line each time another run finishes.

    python -m hohgrid.progress FOLDER --total N [--label NAME]

Started beside `signoff sim`, it counts the run folders under FOLDER whose post script or
command has written its log since it started, and stops once all N have.
"""

import argparse
import signal
import sys
import time
from pathlib import Path

# the logs that a run writes once it is over
DONE = ("post.log", "command.log")
POLL_S = 5.0


def finished(folder, since):
    """Run folders under folder with a finished log written at or after since."""
    runs = set()
    for name in DONE:
        for log in Path(folder).rglob(name):
            if log.stat().st_mtime >= since:
                runs.add(log.parent)
    return len(runs)


def line(label, done, total, elapsed):
    return f"{label}: {done} of {total} runs, {elapsed:.0f} s"


def count(folder, since):
    return finished(folder, since) if Path(folder).exists() else 0


def watch(folder, total, label, poll=POLL_S, clock=time.time, sleep=time.sleep, out=print,
          start=None):
    start = clock() if start is None else start
    last = -1
    while True:
        done = count(folder, start)
        if done != last:
            out(line(label, done, total, clock() - start))
            last = done
        if done >= total:
            return done
        sleep(poll)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hohgrid.progress")
    parser.add_argument("folder")
    parser.add_argument("--total", type=int, required=True)
    parser.add_argument("--label", default="runs")
    args = parser.parse_args(argv)
    if args.total < 1:
        print(f"progress: --total {args.total} is not a count of runs", file=sys.stderr)
        return 2
    start = time.time()

    # make stops the watcher once the simulation is over, and the count then is the last line
    def stop(signum, frame):
        print(line(args.label, count(args.folder, start), args.total, time.time() - start),
              flush=True)
        raise SystemExit(0)

    signal.signal(signal.SIGTERM, stop)
    watch(args.folder, args.total, args.label, out=lambda text: print(text, flush=True),
          start=start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
