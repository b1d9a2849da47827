#!/usr/bin/env python3
"""Move the small couplings of a capacitance-only extraction to ground, keeping every net's total capacitance."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# The supplies are ideal sources in every bench, so a coupling to one of them loads the other net exactly
# as a capacitor to ground does. The bias lines vbn and vbp are not quiet: the output common mode moves by
# 0.3 V along the preamp bench's ramp and kicks them through about 0.1 pF, which moved out_cm by 1.9 mV
# when their couplings went to ground.
QUIET = ("vdda", "vssa")
SENSITIVE = r"(op|on|dp|dn)\d+|holdp|holdn|xl[a-z]\d+_m[ab]"


class NetlistError(Exception):
    pass


def value(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise NetlistError(f"cannot read the value '{word}'")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def statements(lines):
    """Group physical lines into statements, joining '+' continuations."""
    group = []
    for line in lines:
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield group
        group = [line]
    if group:
        yield group


def read(path):
    """Split a netlist into the lines kept as they are and the capacitors of each subcircuit."""
    text = Path(path).read_text()
    parts, current = [], None
    for group in statements(text.splitlines()):
        words = " ".join(line.lstrip("+") for line in group).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current:
                raise NetlistError(f".subckt {current['name']} has no .ends before .subckt {words[1]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            current = {"name": words[1], "ports": [word.lower() for word in words[2:]], "head": group, "body": [],
                       "capacitors": [], "nets": set()}
            continue
        if keyword == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            current["tail"] = group
            parts.append(current)
            current = None
            continue
        if current is None:
            parts.append(group)
            continue
        if keyword.startswith("c"):
            if len(words) != 4 or "=" in words[3]:
                raise NetlistError(f"unexpected capacitor '{' '.join(words)[:80]}'")
            farads = value(words[3])
            if farads < 0:
                raise NetlistError(f"negative capacitor '{' '.join(words)}'")
            current["capacitors"].append((words[1].lower(), words[2].lower(), farads))
        else:
            current["body"].append(group)
            current["nets"].update(word.lower() for word in words[1:] if "=" not in word)
    if current:
        raise NetlistError(f".subckt {current['name']} has no .ends")
    if not any(isinstance(part, dict) for part in parts):
        raise NetlistError("no .subckt in the netlist")
    if not any(part["capacitors"] for part in parts if isinstance(part, dict)):
        raise NetlistError("no capacitor in the netlist, which is no capacitance extraction")
    return parts


def reduce(capacitors, ground, threshold, near, quiet=QUIET, sensitive=SENSITIVE):
    """Return the kept couplings {(a, b): farads} and the capacitance to ground of each net."""
    # A coupling that is dropped becomes a capacitor to ground of the same value at each of its ends, so
    # every net keeps its total. What is lost is the charge that one net's swing pushes into the other.
    merged = defaultdict(float)
    for a, b, farads in capacitors:
        if a != b and farads > 0:
            merged[tuple(sorted((a, b)))] += farads

    quiet, sensitive = {*quiet, ground}, re.compile(sensitive)
    kept, grounded = {}, defaultdict(float)
    for (a, b), farads in sorted(merged.items()):
        if ground in (a, b):
            grounded[b if a == ground else a] += farads
            continue
        if a not in quiet and b not in quiet:
            floor = near if sensitive.fullmatch(a) or sensitive.fullmatch(b) else threshold
            if farads >= floor:
                kept[(a, b)] = farads
                continue
        grounded[a] += farads
        grounded[b] += farads
    return kept, grounded


def group_fingers(body):
    """Write the fingers of one transistor, which Magic lists one by one, as a single instance with m."""
    groups, facing, order, others = {}, {}, [], []
    for group in body:
        words = " ".join(line.lstrip("+") for line in group).split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or "fet" not in nodes[4].lower() or set(values) != {"w", "l", "ad", "as", "pd", "ps"}:
            others.append(group)
            continue
        drain, gate, source, bulk, model = nodes
        key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            facing[key] = (drain, source)
        ad, as_, pd, ps = (value(values[name]) for name in ("ad", "as", "pd", "ps"))
        groups[key].append(((as_, ad, ps, pd) if facing[key] != (drain, source) else (ad, as_, pd, ps), group))

    # Each finger keeps its own width, so the kit's width terms in delvto stay as Magic's netlist has
    # them (nf with the summed width moved the gain by 1 %). mult scales the mismatch draw to the whole
    # device, like the separate fingers averaged.
    grouped = []
    for number, key in enumerate(order):
        model, gate, bulk, _, width, length = key
        drain, source = facing[key]
        count = len(groups[key])
        if count == 1:
            grouped.append(groups[key][0][1])
            continue
        ad, as_, pd, ps = (sum(finger[0][n] for finger in groups[key]) / count for n in range(4))
        grouped.append([f"Xg{number} {drain} {gate} {source} {bulk} {model} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} "
                        f"ps={ps:.6g} w={width} l={length} mult={count} m={count}"])
    return others + grouped


def write(parts, path, ground, threshold, near, quiet, sensitive, fingers=False):
    lines, summary = [], []
    note = (f"* couplings under {threshold * 1e15:.3g} fF, or {near * 1e15:.3g} fF at {sensitive}, moved to {ground}"
            + (", fingers grouped" if fingers else ""))
    for part in parts:
        if not isinstance(part, dict):
            lines += part
            continue
        if ground not in part["ports"] and ground not in part["nets"]:
            raise NetlistError(f"the ground net {ground} is not in .subckt {part['name']}")
        if note:
            lines.append(note)
            note = None
        kept, grounded = reduce(part["capacitors"], ground, threshold, near, quiet, sensitive)
        lines += part["head"]
        for group in group_fingers(part["body"]) if fingers else part["body"]:
            lines += group
        lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(kept.items())]
        lines += [f"Cg{n} {net} {ground} {farads:.6g}" for n, (net, farads) in enumerate(sorted(grounded.items()))]
        lines += part["tail"]
        summary.append(f"{part['name']}: {len(part['capacitors'])} capacitors in, {len(kept)} couplings and "
                       f"{len(grounded)} to {ground} out")
    Path(path).write_text("\n".join(lines) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's capacitance-only netlist")
    parser.add_argument("target", help="reduced netlist to write")
    parser.add_argument("--threshold", default="1f", help="least coupling kept between two signal nets (default 1f)")
    parser.add_argument("--near", default="0.1f", help="least coupling kept where it touches an output or hold node (default 0.1f)")
    parser.add_argument("--ground", default="vssa", help="net that takes the moved couplings (default vssa)")
    parser.add_argument("--quiet", default=",".join(QUIET), help="comma-separated nets held at a fixed level")
    parser.add_argument("--sensitive", default=SENSITIVE, help="regular expression of the nets that take the near threshold")
    parser.add_argument("--group-fingers", action="store_true", help="write the parallel fingers of a transistor as one instance with m")
    options = parser.parse_args(argv)

    try:
        threshold, near = value(options.threshold), value(options.near)
        quiet = tuple(net.strip().lower() for net in options.quiet.split(",") if net.strip())
        parts = read(options.source)
        summary = write(parts, options.target, options.ground.lower(), threshold, near, quiet, options.sensitive, options.group_fingers)
    except (OSError, ValueError, NetlistError) as error:
        print(f"reduce_parasitics: {error}", file=sys.stderr)
        # A stale output from an earlier run must not be simulated in place of this one.
        Path(options.target).unlink(missing_ok=True)
        return 1
    for line in summary:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
