#!/usr/bin/env python3
"""Run time of each bench and check from a sign-off run's folder"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

LONGEST_S = 600


class ProfileError(Exception):
    pass


def item_of(parts):
    """(configuration, group, item) of a log's path below the run folder."""
    if len(parts) < 3:
        raise ProfileError(f"log outside a configuration's folder: {'/'.join(parts)}")
    config, group = parts[0], parts[1]
    if group in ("spec", "faults") and len(parts) > 3:
        return config, group, parts[2]
    return config, group, parts[2] if len(parts) > 3 else "-"


def runs(root):
    """Every logged run: (configuration, group, item, seconds, log).

    Every run is one process on one thread (one ngspice thread, or a script that runs its
    simulations one after another), so its wall time is also its CPU time.
    """
    found = []
    for command in sorted(Path(root).rglob("*.log.cmd")):
        log = command.with_name(command.name[:-4])
        if not log.is_file():
            raise ProfileError(f"{log} is missing: the run did not finish")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ProfileError(f"{log} is older than its command line")
        found.append((*item_of(command.relative_to(root).parts), seconds, log))
    if not found:
        raise ProfileError(f"no logged runs under {root}")
    return found


def table(found):
    """Lines of the profile, the costliest item first, then the totals."""
    items = defaultdict(lambda: [0, 0.0, 0.0])
    for config, group, item, seconds, _ in found:
        entry = items[config, group, item]
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], seconds)

    lines = [f"{'configuration':<14} {'group':<8} {'item':<28} {'runs':>5} {'cpu min':>8} {'longest min':>12}"]
    for (config, group, item), (count, total, longest) in sorted(items.items(), key=lambda pair: -pair[1][1]):
        flag = "  over 10 min" if longest > LONGEST_S else ""
        lines.append(f"{config:<14} {group:<8} {item:<28} {count:>5} {total / 60:>8.1f} {longest / 60:>12.1f}{flag}")
    total = sum(run[3] for run in found)
    longest = max(found, key=lambda run: run[3])
    lines.append(f"total: {len(found)} runs, {total / 60:.1f} cpu min; longest run {longest[3] / 60:.1f} min ({longest[4]})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="the folder that signoff run wrote")
    args = parser.parse_args(argv)
    try:
        print("\n".join(table(runs(args.folder))))
    except (ProfileError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
