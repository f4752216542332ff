#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    Parallel MOSFET fingers of an extracted netlist merged
# ----------------------------------------------------------------------------
"""Merge the parallel MOSFET fingers of a netlist extracted by Magic.

Magic extracts every finger of a multi-finger MOSFET as its own device, so
the power stage's 960 fingers become 960 instances, which makes the
amplifier's transient benches several times slower. The amplifier simulates
this merged copy instead. It keeps every one of Magic's capacitances and
every other line unchanged and in order.

Fingers with the same model, l, per-finger w, gate, bulk and unordered pair
{drain, source} are parallel. Each such group is written as ceil(count / N)
devices of at most N fingers, spread as evenly as possible. The drain net of
a group comes from the schematic (--reference) where it has a device with
the same gate and pair, else from most of the group's fingers, a tie going
to the first finger read. A finger turned round to that orientation has its
ad/as and pd/ps exchanged. The width and the drain and source diffusion of
each group are summed, and the sums are checked against the input's.
"""

import argparse
import math
import os
import re
import sys

from netlist_cells import write_atomic

FINGER_KEYS = ("w", "l", "ad", "as", "pd", "ps")
LINE_STARTS = "*.+XxCcRr"
QUOTED = re.compile(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}")


class MergeError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================
def logical_lines(path):
    """Lines with their continuations, as (number, joined text, raw lines)."""
    with open(path, encoding="utf-8") as handle:
        raw_lines = handle.read().splitlines()
    lines = []
    for number, raw in enumerate(raw_lines, 1):
        text = raw.strip()
        if text and text[0] not in LINE_STARTS:
            raise MergeError(f"{path}:{number}: line of unknown type: {text[:40]}")
        if text.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1][0] == "*":
                raise MergeError(f"{path}:{number}: continuation with no line to continue")
            lines[-1][1] += " " + text[1:]
            lines[-1][2].append(raw)
        else:
            lines.append([number, text, [raw]])
    return lines


def mosfet_model(tokens):
    """Index of a MOSFET model among the tokens, or None."""
    for index, token in enumerate(tokens):
        if "=" not in token and ("__nfet_" in token or "__pfet_" in token):
            return index
    return None


def read_finger(path, number, tokens, model):
    nets, values = tokens[1:model], {}
    if len(nets) != 4:
        raise MergeError(f"{path}:{number}: {tokens[0]} has {len(nets)} nets, not four")
    for token in tokens[model + 1:]:
        key, _, value = token.partition("=")
        key = key.lower()
        if key not in FINGER_KEYS:
            raise MergeError(f"{path}:{number}: {tokens[0]}: parameter {token} cannot be merged")
        try:
            values[key] = float(value)
        except ValueError:
            raise MergeError(f"{path}:{number}: {tokens[0]}: {key} is not a number: {value}")
        if not math.isfinite(values[key]):
            raise MergeError(f"{path}:{number}: {tokens[0]}: {key} is not a number: {value}")
    missing = [key for key in FINGER_KEYS if key not in values]
    if missing:
        raise MergeError(f"{path}:{number}: {tokens[0]}: no {', '.join(missing)}")
    return {"name": tokens[0], "nets": nets, "model": tokens[model], **values}


def read_extracted(path):
    """Fingers, and the kept raw lines split at the end of the .subckt line."""
    fingers, head, tail = [], [], []
    subckts = ends = 0
    for number, text, raw in logical_lines(path):
        tokens = text.split()
        kind = text[:1].upper()
        if kind == "X" and len(tokens) < 3:
            raise MergeError(f"{path}:{number}: device line with fewer than three fields")
        model = mosfet_model(tokens) if kind == "X" else None
        if model is not None:
            if subckts != 1 or ends:
                raise MergeError(f"{path}:{number}: MOSFET outside the subcircuit")
            fingers.append(read_finger(path, number, tokens, model))
            continue
        if tokens and tokens[0].lower() == ".subckt":
            subckts += 1
            if subckts > 1:
                raise MergeError(f"{path}:{number}: more than one subcircuit")
            head.extend(raw)
            continue
        if tokens and tokens[0].lower() == ".ends":
            if subckts != 1 or ends:
                raise MergeError(f"{path}:{number}: .ends without its .subckt")
            ends += 1
        (tail if subckts else head).extend(raw)
    if not subckts:
        raise MergeError(f"{path}: no .subckt")
    if not ends:
        raise MergeError(f"{path}: no .ends")
    if not fingers:
        raise MergeError(f"{path}: no MOSFET")
    return fingers, head, tail


def read_reference(path):
    """Drain net of each (gate, {drain, source}) of the schematic's MOSFETs."""
    drains = {}
    for number, text, _ in logical_lines(path):
        # xschem writes quoted expressions with spaces in them
        tokens = QUOTED.sub("x", text).split()
        model = mosfet_model(tokens) if text[:1] in "Xx" else None
        if model is None or model < 5:
            continue
        drain, gate, source = tokens[1:4]
        key = (gate, frozenset((drain, source)))
        if drain != source and drains.setdefault(key, drain) != drain:
            raise MergeError(f"{path}:{number}: {tokens[0]} turns round another device "
                             f"on the same gate and nets")
    if not drains:
        raise MergeError(f"{path}: no MOSFET")
    return drains


# ============================================================================
# Merging
# ============================================================================
def group_key(finger):
    drain, gate, source, bulk = finger["nets"]
    return (finger["model"], finger["l"], finger["w"], gate, bulk, frozenset((drain, source)))


def turned(finger, drain):
    """The finger with drain on the given net, ad/as and pd/ps following."""
    if finger["nets"][0] == drain:
        return finger
    source, gate, _, bulk = finger["nets"]
    return {**finger, "nets": [drain, gate, source, bulk],
            "ad": finger["as"], "as": finger["ad"], "pd": finger["ps"], "ps": finger["pd"]}


def group_drain(group, drains):
    _, gate, _, _ = group[0]["nets"]
    key = (gate, frozenset(group[0]["nets"][0::2]))
    if key in drains:
        return drains[key]
    votes = {}
    for finger in group:
        votes[finger["nets"][0]] = votes.get(finger["nets"][0], 0) + 1
    # max keeps the first of equal counts, and votes keeps reading order
    return max(votes, key=votes.get)


def merge(fingers, most, drains):
    """Merged devices, each a dict like a finger with nf added."""
    groups = {}
    for finger in fingers:
        groups.setdefault(group_key(finger), []).append(finger)
    devices = []
    for group in groups.values():
        drain = group_drain(group, drains)
        group = [turned(finger, drain) for finger in group]
        count = math.ceil(len(group) / most)
        size, extra = divmod(len(group), count)
        start = 0
        for index in range(count):
            chunk = group[start:start + size + (index < extra)]
            start += len(chunk)
            device = {"name": chunk[0]["name"], "nets": chunk[0]["nets"],
                      "model": chunk[0]["model"], "l": chunk[0]["l"], "nf": len(chunk)}
            for key in ("w", "ad", "as", "pd", "ps"):
                device[key] = math.fsum(finger[key] for finger in chunk)
            devices.append(device)
    return devices


def totals(devices):
    """Fingers and w per group, and diffusion area and perimeter per net."""
    sums = {}
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        base = (device["model"], device["l"], gate, bulk, frozenset((drain, source)))
        for key, value in [(("nf", None), device.get("nf", 1)), (("w", None), device["w"]),
                           (("area", drain), device["ad"]), (("area", source), device["as"]),
                           (("perimeter", drain), device["pd"]),
                           (("perimeter", source), device["ps"])]:
            sums[base + key] = sums.get(base + key, 0.0) + value
    return sums


def check_totals(fingers, devices):
    before, after = totals(fingers), totals(devices)
    if before.keys() != after.keys():
        raise MergeError("merged devices do not cover the same nets as the fingers")
    for key, value in before.items():
        if not math.isclose(value, after[key], rel_tol=1e-9):
            where = f" on {key[6]}" if key[6] else ""
            raise MergeError(f"{key[0]} gate {key[2]}: {key[5]}{where} is "
                             f"{after[key]:.9g} after merging, {value:.9g} before")


# ============================================================================
# Writing
# ============================================================================
def device_line(device):
    numbers = " ".join(f"{key}={device[key]:.6g}"
                       for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))
    return " ".join([device["name"], *device["nets"], device["model"], numbers])


def merged_text(input_path, most, reference_path=None):
    fingers, head, tail = read_extracted(input_path)
    drains = read_reference(reference_path) if reference_path else {}
    devices = merge(fingers, most, drains)
    check_totals(fingers, devices)
    lines = [f"* Generated by scripts/merge_fingers.py from {input_path}, "
             f"fingers merged in groups of at most {most}",
             *head, *map(device_line, devices), *tail,
             f"* {len(fingers)} fingers read, {len(devices)} devices written"]
    return "\n".join(lines) + "\n"


def positive(text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a positive integer: {text}")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge the parallel MOSFET fingers of a netlist extracted by Magic.")
    parser.add_argument("input", help="SPICE netlist extracted by Magic")
    parser.add_argument("output", help="merged SPICE netlist to write")
    parser.add_argument("--fingers", required=True, type=positive,
                        help="most fingers in one merged device")
    parser.add_argument("--reference", help="xschem netlist of the same subcircuit")
    args = parser.parse_args(argv)

    try:
        text = merged_text(args.input, args.fingers, args.reference)
        write_atomic(args.output, text)
    except (MergeError, OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
