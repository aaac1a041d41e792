#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted dfe_core into one instance with m=N.

Magic extracts every finger as its own transistor, which makes the core four times the work for
ngspice. Fingers with the same terminals, model, w and l are one device: the merged instance
keeps the fingers' mean junction areas and perimeters with m=N, so its areas sum to theirs, and
every capacitor and resistor is kept as extracted. It also gets mult=N: the kit scales a device's
mismatch by 1/sqrt(w*l*mult), and m=N alone would give N fingers the mismatch of one.
"""

import argparse
import re
import sys

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def parse_transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a 4-terminal fet line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise MergeError(f"unreadable parameter {word!r} in: {line}")
        try:
            parameters[match.group(1).lower()] = spice_number(match.group(2))
        except ValueError as error:
            raise MergeError(f"non-numeric parameter {word!r} in: {line}") from error
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    if parameters.get("m", 1) != 1:
        raise MergeError(f"already multiplied: {line}")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist text with its parallel fingers merged; other lines are kept in order."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's extraction")

    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_transistor(line)
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        # a finger drawn the other way round has its drain and source, and their areas, swapped
        if drain > source:
            drain, source = source, drain
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        key = (drain, gate, source, bulk, model, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append((key, name))
        groups[key].append(parameters)

    devices = []
    for key, name in order:
        drain, gate, source, bulk, model, width, length = key
        fingers = groups[key]
        means = {item: sum(finger[item] for finger in fingers) / len(fingers) for item in JUNCTION}
        junctions = " ".join(f"{item}={means[item]:.6g}" for item in JUNCTION)
        devices.append(f"{name} {drain} {gate} {source} {bulk} {model} {junctions} "
                       f"w={width:g} l={length:g} m={len(fingers)} mult={len(fingers)}")

    ends = [i for i, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise MergeError("no .ends in the extracted netlist")
    end = ends[0]
    return "\n".join(kept[:end] + devices + kept[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="extracted netlist from signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
