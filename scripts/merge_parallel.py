#!/usr/bin/env python3
"""Merge the parallel fingers of a flat extracted netlist into multiplied devices.

Magic writes every finger of a drawn device as its own instance. ngspice expands each
instance of a kit device into its own copy of the model cards, so a netlist of many
fingers parses and simulates slower than one of few multiplied devices, with the same
currents and charges. This script reads the flat netlist that `signoff extract` writes
and writes one in which:

- MOS transistors of the same model, length and width on the same nets (drain and
  source taken in either order) become one device with m and mult set to their count;
  the areas and perimeters of the drains and sources are the group's averages, so that
  m times them is the group's sum;
- resistors and capacitors stay one instance a piece: the kit's fixed-width resistors
  (res_high_po_1p41 and the like) are a subcircuit around another, and ngspice drops an
  m given to the outer one, so a merged resistor would carry one strip's current;
- devices with every terminal on one net (shorted dummies) are left out: no current
  flows in them and no charge moves;
- every other line (ports, capacitors, comments) is copied as it stands.

It prints to stdout how many devices it read and wrote. A line it can't parse stops it.
"""

import argparse
import sys

MOS_AREAS = ("ad", "as", "pd", "ps")


def parse_device(line, allow_multiplied=False):
    """Split an X line into name, nets, model and parameters."""
    fields = line.split()
    models = [i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise ValueError(f"no single kit model in: {line}")
    at = models[0]
    nets = fields[1:at]
    params = {}
    for f in fields[at + 1:]:
        if "=" not in f:
            raise ValueError(f"parameter without a value in: {line}")
        key, value = f.split("=", 1)
        params[key.lower()] = value
    if not allow_multiplied and ("m" in params or "mult" in params):
        raise ValueError(f"device already multiplied in: {line}")
    return fields[0], nets, fields[at], params


def is_mos(model):
    return "fet" in model


def group_key(nets, model, params):
    """Model, nets with drain and source in name order, and the parameters a group shares."""
    if len(nets) != 4:
        raise ValueError(f"MOS with {len(nets)} terminals: {model}")
    d, g, s, b = nets
    d, s = sorted((d, s))
    nets = [d, g, s, b]
    fixed = tuple(sorted((k, v) for k, v in params.items() if k not in MOS_AREAS))
    return model, tuple(nets), fixed


def merge(lines):
    """Return the merged lines and the counts read, dropped and written."""
    out = []
    groups = {}
    read = dropped = 0
    continued = False
    for line in lines:
        if line.startswith("+") and continued:
            raise ValueError(f"continued device line is not handled: {line}")
        continued = False
        if not line.startswith(("X", "x")):
            out.append(("line", line))
            continue
        continued = True
        read += 1
        name, nets, model, params = parse_device(line)
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if not is_mos(model):
            out.append(("line", line))
            continue
        key = group_key(nets, model, params)
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        swapped = nets[0] != key[1][0]
        groups[key].append((name, params, swapped))

    merged = []
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        model, nets, fixed = item
        members = groups[item]
        count = len(members)
        name = members[0][0]
        fields = [name, *nets, model]
        fields += [f"{k}={v}" for k, v in fixed]
        if all(k in params for _, params, _ in members for k in MOS_AREAS):
            sums = dict.fromkeys(MOS_AREAS, 0.0)
            for _, params, swapped in members:
                drain, source = ("as", "ps"), ("ad", "pd")
                if not swapped:
                    drain, source = source, drain
                sums["ad"] += float(params[drain[0]])
                sums["pd"] += float(params[drain[1]])
                sums["as"] += float(params[source[0]])
                sums["ps"] += float(params[source[1]])
            fields += [f"{k}={sums[k] / count:.9g}" for k in MOS_AREAS]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(fields))
    return merged, read, dropped, len(groups)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="flat netlist from signoff extract")
    ap.add_argument("--out", required=True, help="merged netlist to write")
    args = ap.parse_args(argv)
    try:
        with open(args.netlist) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise SystemExit(f"merge_parallel: {error}")
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise SystemExit(f"merge_parallel: {args.netlist}: no .subckt line")
    try:
        merged, read, dropped, written = merge(lines)
    except ValueError as error:
        raise SystemExit(f"merge_parallel: {args.netlist}: {error}")
    with open(args.out, "w") as f:
        f.write("* Generated by scripts/merge_parallel.py from " + args.netlist + "; do not edit\n")
        f.write("\n".join(merged) + "\n")
    print(f"{args.netlist}: {read} devices read, {dropped} shorted dummies left out, {written} MOS groups written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
