# ------------------------------------------------------------------------------
# ci_time.py    Run time of each bench and corner from a sign-off
# ------------------------------------------------------------------------------
# usage: ci_time.py FOLDER [FOLDER ...]
#
# signoff writes the command line of every run before it starts it (run.log.cmd
# for a deck, command.log.cmd for a command bench) and its log while it runs,
# so the time between the two files' last changes is the run's wall time.
# Only runs of a bench at a point (spec/BENCH/POINT) count, not a fault's
# build or its whole sub-run. Each run takes one core, so
# the sum over runs is the core-minutes that they held, which exceeds their
# CPU time while they wait on shared memory. Runs under a folder
# named faults count apart, under the fault's own name.

import collections
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")


class TimeError(Exception):
    pass


def corner_of(point):
    """The corner at the head of a run folder's name (tt, tt_sample_3, slow_vdd=1.4)."""
    match = re.match(r"(tt|slow|fast)(?=$|_)", point)
    if not match:
        raise TimeError(f"run folder {point!r} names no corner")
    return match.group(1)


def runs(folder):
    """(group, bench, corner, seconds) for every finished run under folder."""
    found = []
    commands = [*Path(folder).rglob("run.log.cmd"), *Path(folder).rglob("command.log.cmd")]
    for command in sorted(commands):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.is_file():
            raise TimeError(f"{command} has no {log.name} beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise TimeError(f"{log} is older than its command line")
        parts = command.relative_to(folder).parts
        if len(parts) < 4 or parts[-4] != "spec":
            continue
        group = parts[parts.index("faults") + 1] if "faults" in parts[:-3] else ""
        found.append((group, parts[-3], corner_of(parts[-2]), seconds))
    if not found:
        raise TimeError(f"no simulation runs under {folder}")
    return found


def table(found):
    """Rows of (group, bench, runs, CPU minutes a corner, longest run in minutes)."""
    grouped = collections.defaultdict(list)
    for group, bench, corner, seconds in found:
        grouped[group, bench].append((corner, seconds))
    rows = []
    for (group, bench), items in sorted(grouped.items()):
        per_corner = {corner: sum(s for c, s in items if c == corner) / 60 for corner in CORNERS}
        longest = max(s for _, s in items) / 60
        rows.append((group, bench, len(items), per_corner, longest))
    rows.sort(key=lambda row: (row[0], -sum(row[3].values())))
    return rows


def render(rows):
    lines = [f"{'Bench':44s} {'Runs':>5s} {'tt':>7s} {'slow':>7s} {'fast':>7s} {'Longest':>8s}"]
    total = 0.0
    for group, bench, count, per_corner, longest in rows:
        name = f"{bench} (fault {group})" if group else bench
        cells = " ".join(f"{per_corner[corner]:7.1f}" for corner in CORNERS)
        lines.append(f"{name:44s} {count:5d} {cells} {longest:8.1f}")
        total += sum(per_corner.values())
    lines.append(f"{'All runs, core-minutes':44s} {total:13.1f}")
    return "\n".join(lines)


def main(folders):
    found = [run for folder in folders for run in runs(folder)]
    print(render(table(found)))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: ci_time.py FOLDER [FOLDER ...]")
    try:
        main(sys.argv[1:])
    except TimeError as error:
        sys.exit(f"ci_time: {error}")
