#!/usr/bin/env python3
"""Time of each signoff run, by configuration and bench, from its command file and its log."""

import sys
from collections import defaultdict
from pathlib import Path


def run_times(top):
    """{(configuration, bench): [seconds, ...]} for every run folder under top.

    A deck's run folder holds run.log.cmd, written when the run starts, and run.log, written to the
    end; a command bench's holds command.log.cmd and command.log. Each run is one ngspice thread,
    so the time between the two is its CPU time as long as no more runs than cores go side by side.
    """
    times = defaultdict(list)
    commands = sorted(Path(top).glob("*/**/run.log.cmd")) + sorted(Path(top).glob("*/**/command.log.cmd"))
    folders = {command.parent for command in commands}
    for command in commands:
        # a fault's own log spans the runs beneath it, which are counted on their own
        if any(command.parent in folder.parents for folder in folders):
            continue
        log = command.with_suffix("")
        if not log.exists():
            raise RuntimeError(f"{command.parent}: a run with no log")
        parts = command.relative_to(top).parts
        # configuration / group (spec, faults, ...) / bench / condition / run.log.cmd
        if len(parts) < 4:
            raise RuntimeError(f"{command}: not in a bench's run folder")
        bench = "/".join(parts[1:-2])
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RuntimeError(f"{command.parent}: the log is older than its command")
        times[(parts[0], bench)].append(seconds)
    return times


def report(times):
    lines = [f"{'configuration':<22} {'bench':<32} {'runs':>4} {'CPU s':>8} {'least':>7} {'most':>7}"]
    for (config, bench), values in sorted(times.items(), key=lambda item: -sum(item[1])):
        lines.append(f"{config:<22} {bench:<32} {len(values):>4} {sum(values):>8.0f} {min(values):>7.0f} {max(values):>7.0f}")
    total = sum(sum(values) for values in times.values())
    lines.append(f"all runs: {sum(map(len, times.values()))}, {total:.0f} CPU s ({total / 60:.0f} CPU-minutes)")
    return "\n".join(lines)


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff")
    times = run_times(top)
    if not times:
        print(f"run_times: no run folders under {top}", file=sys.stderr)
        return 1
    print(report(times))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
