#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extraction of the csa into one transistor each.

Magic writes each finger as its own device, about 200 in the core, and the channel benches run
about four times faster with one instance of summed width, areas, perimeters and ng. Wiring
capacitors and every other device are copied as Magic wrote them.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")
MOS = re.compile(r"sg13_(hv|lv)_[np]mos$", re.I)


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def oriented(finger, drain):
    """A finger with its drain on the given net: a flipped one has its junction areas swapped."""
    words, values = finger
    if words[1] == drain:
        return finger
    swapped = dict(values)
    for one, other in (("ad", "as"), ("pd", "ps")):
        if one in values and other in values:
            swapped[one], swapped[other] = values[other], values[one]
    return words[:1] + [words[3], words[2], words[1]] + words[4:], swapped


def merge(lines):
    """The lines with each group of parallel MOS fingers written as one device at the first one's place."""
    groups, order = {}, []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.match(words[5]):
            drain, gate, source, body, model = words[1:6]
            values = dict(word.split("=", 1) for word in words[6:])
            kept = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED + ("ng",)))
            key = (model, gate, body, frozenset((drain, source)), kept)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((words, values))
        else:
            order.append(line)
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = [oriented(finger, groups[item][0][0][1]) for finger in groups[item]]
        words, values = fingers[0]
        total = {key: sum(number(v[key]) for _, v in fingers) for key in SUMMED if all(key in v for _, v in fingers)}
        merged = dict(values) | {key: f"{value:.6g}" for key, value in total.items()}
        merged["ng"] = str(sum(int(number(v.get("ng", "1"))) for _, v in fingers))
        out.append(" ".join(words[:6] + [f"{key}={value}" for key, value in merged.items()]))
    return out, sum(len(fingers) for key, fingers in groups.items()), len(groups)


def main():
    source, target = map(Path, sys.argv[1:3])
    lines = source.read_text().split("\n")
    if not lines or not lines[0].startswith("* csa, extracted by"):
        sys.exit(f"{source} is not signoff's extraction of the csa")
    merged, before, after = merge(lines[1:])
    header = f"* csa, extracted by Magic ({source}), with its {before} transistor fingers merged into {after} devices by layout/merge.py"
    target.write_text("\n".join([header] + merged))
    print(f"wrote {target}: {before} fingers into {after} transistors")


if __name__ == "__main__":
    main()
