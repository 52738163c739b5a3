"""CPU minutes of every simulation run that signoff left under build/signoff."""

import collections
import pathlib
import subprocess
import sys


def run_seconds(folder):
    # Each run is one ngspice thread, so its wall time from folder birth to last write is its CPU time.
    born = int(subprocess.run(["stat", "-c", "%W", str(folder)], capture_output=True, text=True, check=True).stdout)
    if born <= 0:
        raise RuntimeError(f"{folder}: the file system gives no birth time")
    newest = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return newest - born


def main(root="build/signoff"):
    # A deck leaves run.log.cmd and a command bench command.log.cmd. A fault's folder holds the
    # whole signoff run that it plants, whose own runs lie below it, so only those are counted.
    found = {path.parent for name in ("run.log.cmd", "command.log.cmd") for path in pathlib.Path(root).glob(f"**/{name}")}
    runs = sorted(folder for folder in found if not any(folder in other.parents for other in found))
    if not runs:
        print(f"error: no simulation runs under {root}", file=sys.stderr)
        return 1

    per_bench = collections.defaultdict(float)
    longest = (0.0, None)
    for folder in runs:
        seconds = run_seconds(folder)
        relative = folder.relative_to(root)
        per_bench[str(relative.parent)] += seconds
        longest = max(longest, (seconds, str(relative)))

    for bench, seconds in sorted(per_bench.items(), key=lambda item: -item[1]):
        print(f"{bench:60s} {seconds / 60:7.1f} min")
    total = sum(per_bench.values())
    print(f"sign-off CPU: {total / 60:.1f} min over {len(runs)} runs, longest {longest[0] / 60:.1f} min ({longest[1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
