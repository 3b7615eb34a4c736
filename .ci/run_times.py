"""Sum of the sign-off's run times, from the run folders that signoff leaves.

A run's time is the span of its folder, from its cells.spice to the last file written in it.
"""

import argparse
import collections
import pathlib
import sys


def run_folders(root):
    """Every run folder under root's spec folders: the folders that hold a cells.spice."""
    return sorted(path.parent for path in pathlib.Path(root).glob("*/spec/**/cells.spice"))


def span(folder):
    """Seconds from the folder's cells.spice to its newest file."""
    start = (folder / "cells.spice").stat().st_mtime
    newest = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return max(0.0, newest - start)


def tally(root):
    """{(configuration, bench): [spans]} of every run under root."""
    runs = collections.defaultdict(list)
    root = pathlib.Path(root)
    for folder in run_folders(root):
        parts = folder.relative_to(root).parts
        runs[parts[0], parts[2]].append(span(folder))
    return runs


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", nargs="?", default="build/signoff")
    options = parser.parse_args(arguments)
    runs = tally(options.root)
    if not runs:
        print(f"no run folders under {options.root}", file=sys.stderr)
        return 1
    print("| configuration | bench | runs | sum (s) | longest (s) |")
    print("| --- | --- | --- | --- | --- |")
    for (configuration, bench), spans in sorted(runs.items(), key=lambda item: -sum(item[1])):
        print(f"| {configuration} | {bench} | {len(spans)} | {sum(spans):.0f} | {max(spans):.0f} |")
    for configuration in sorted({configuration for configuration, _ in runs}):
        spans = [span for (name, _), group in runs.items() if name == configuration for span in group]
        print(f"{configuration}: {sum(spans):.0f} s over {len(spans)} runs")
    total = sum(sum(spans) for spans in runs.values())
    print(f"sum of run times: {total:.0f} s over {sum(len(spans) for spans in runs.values())} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
