#!/usr/bin/env python3
# Trim records over the whole input range, on the receiver model

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run
from model_fit import ModelBenchError

ROOT = model_run.ROOT
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TESTBENCH = os.path.join(ROOT, "tests", "model", "tb_model_records.sv")
CONTROLLER = os.path.join(ROOT, "rtl", "rx_trim_ctrl.sv")
SPEC_RESIDUAL_V = 3e-3
MAGNITUDE_FULL = 511


def read_records(text, what):
    """Sweep line, one line for each trimmed offset, and the closing line of a testbench run."""
    sweep = None
    trims = []
    unfinished = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("sweep", "trim", "unfinished", "records"):
            continue
        try:
            if fields[0] == "sweep" and len(fields) == 5:
                sweep = (float(fields[1]), float(fields[2]), float(fields[3]), int(fields[4]))
            elif fields[0] == "trim" and len(fields) == 4:
                code = int(fields[2])
                if not 0 <= code <= 1023:
                    raise ValueError("code out of range")
                trims.append((float(fields[1]), code, float(fields[3])))
            elif fields[0] == "unfinished" and len(fields) == 2:
                unfinished.append(float(fields[1]))
            elif fields == ["records", "end"]:
                ended = True
            else:
                raise ValueError("wrong number of fields")
        except ValueError as error:
            raise ModelBenchError(f"{what}:{number}: {error}: {line.strip()[:80]!r}") from None
    if sweep is None:
        raise ModelBenchError(f"{what}: no sweep line")
    if not ended:
        raise ModelBenchError(f"{what}: the run stopped before its last offset")
    if len(trims) + len(unfinished) != sweep[3]:
        raise ModelBenchError(f"{what}: {len(trims) + len(unfinished)} offsets recorded of {sweep[3]}")
    return sweep, trims, unfinished


def signed_code(code):
    """Correction as one signed number: sinking (bit 9 set) lowers the output and counts up."""
    magnitude = code & MAGNITUDE_FULL
    return magnitude if code & 0x200 else -magnitude


def summarize(trims, unfinished, params):
    """Worst residual inside the DAC's range, the codes outside it, and monotonicity.
    The search brings the output to minus the comparator offset, so the edges of
    the range move by that much."""
    threshold = -params["comparator_offset_v"]
    lowest = threshold - (params["dac_source_zero_v"] + params["dac_source_range_v"])
    highest = threshold + params["dac_sink_range_v"] - params["dac_sink_zero_v"]
    lsb = {0: params["dac_source_range_v"] / MAGNITUDE_FULL, 1: params["dac_sink_range_v"] / MAGNITUDE_FULL}
    bound = max(lsb.values()) + abs(params["comparator_offset_v"])

    ordered = sorted(trims)
    inside = [trim for trim in ordered if lowest <= trim[0] <= highest]
    below = [trim for trim in ordered if trim[0] < lowest]
    above = [trim for trim in ordered if trim[0] > highest]

    summary = {
        "offsets": len(trims) + len(unfinished),
        "inside": len(inside),
        "unfinished": len(unfinished),
        "range_mv": (lowest * 1e3, highest * 1e3),
        "bound_mv": bound * 1e3,
        "failures": [],
    }
    if unfinished:
        summary["failures"].append(f"{len(unfinished)} trims did not finish, the first at {unfinished[0] * 1e3:.4f} mV")

    if inside:
        offset, code, residual = max(inside, key=lambda trim: abs(trim[2]))
        summary["worst"] = {
            "residual_mv": residual * 1e3,
            "offset_mv": offset * 1e3,
            "code": code,
            "lsb": abs(residual) / lsb[code >> 9],
        }
        if abs(residual) > bound:
            summary["failures"].append(
                f"residual {residual * 1e3:.4f} mV at {offset * 1e3:.4f} mV exceeds 1 LSB and the comparator offset")
        if abs(residual) > SPEC_RESIDUAL_V:
            summary["failures"].append(f"residual {residual * 1e3:.4f} mV exceeds the specification's 3 mV")
    else:
        summary["failures"].append("no offset inside the DAC's range")

    steps = [index for index in range(1, len(ordered))
             if signed_code(ordered[index][1]) < signed_code(ordered[index - 1][1])]
    summary["non_monotonic"] = len(steps)
    if steps:
        first = ordered[steps[0]]
        summary["failures"].append(f"{len(steps)} non-monotonic steps, the first at {first[0] * 1e3:.4f} mV")

    for name, side, full in (("below", below, 511), ("above", above, 1023)):
        wrong = [trim for trim in side if trim[1] != full]
        residuals = [trim[2] * 1e3 for trim in side]
        summary[name] = {
            "count": len(side),
            "at_full_scale": len(side) - len(wrong),
            "residual_mv": (min(residuals), max(residuals)) if residuals else None,
        }
        if wrong:
            summary["failures"].append(
                f"{len(wrong)} offsets {name} the range end away from code {full}, "
                f"the first at {wrong[0][0] * 1e3:.4f} mV with code {wrong[0][1]}")
    return summary


def run_corner(image, param_path, work_dir, corner):
    log_path = os.path.join(work_dir, f"records_{corner}.log")
    output = model_run.run_image(image, param_path, log_path)
    return read_records(output, log_path)


def span(values):
    return "none" if values is None else f"{values[0]:.3f} to {values[1]:.3f}"


def write_document(path, results):
    lines = [
        "# Trim records on the model",
        "",
        "This file is generated by `make model-records` (scripts/model_records.py). Do not edit it.",
        "",
        "The trim controller's RTL runs against the real-number receiver model in Icarus, at the model",
        "parameters of each corner. The dark offset is swept from 5% beyond the full scale of the sourcing",
        "sign to 5% beyond that of the sinking sign, in steps of a quarter of the finer sign's mean LSB, and",
        "every offset is trimmed once. The residual is the model's settled dark output with the code found.",
        "Inside the range the residual is expected within 1 LSB plus the comparator offset, because the",
        "search truncates. The search brings the output to minus the comparator offset, so the edges of the",
        "range are moved by that offset. Outside the range the code must stay at full scale of the sign that",
        "reduces the offset (511 for a negative offset, 1023 for a positive one). A step is non-monotonic",
        "where the signed code (sinking counted up) falls while the offset rises.",
        "",
        "| Corner | Offsets | Inside the range | Range (mV) | Worst residual inside (mV) | At offset (mV) | In LSB | Bound (mV) | Non-monotonic steps | Unfinished |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results:
        summary = result.get("summary")
        if summary is None:
            lines.append(f"| {corner} | not run | | | | | | | | |")
            continue
        worst = summary.get("worst")
        worst_cells = (f"{worst['residual_mv']:.4f} | {worst['offset_mv']:.4f} | {worst['lsb']:.3f}"
                       if worst else "none | | ")
        lines.append(f"| {corner} | {summary['offsets']} | {summary['inside']} | {span(summary['range_mv'])} | "
                     f"{worst_cells} | {summary['bound_mv']:.4f} | {summary['non_monotonic']} | "
                     f"{summary['unfinished']} |")

    lines += ["", "## Out of range", "",
              "| Corner | Offsets below | At code 511 | Residual below (mV) | Offsets above | At code 1023 | Residual above (mV) |",
              "|---|---|---|---|---|---|---|"]
    for corner, result in results:
        summary = result.get("summary")
        if summary is None:
            continue
        below, above = summary["below"], summary["above"]
        lines.append(f"| {corner} | {below['count']} | {below['at_full_scale']} | {span(below['residual_mv'])} | "
                     f"{above['count']} | {above['at_full_scale']} | {span(above['residual_mv'])} |")

    lines += ["", "## Failures", ""]
    failures = [(corner, failure) for corner, result in results for failure in result["failures"]]
    if failures:
        lines += [f"- {corner}: {failure}" for corner, failure in failures]
    else:
        lines.append("None at any corner.")

    lines += ["", "## Sources", "",
              "| Corner | Parameters | Generated by |", "|---|---|---|"]
    for corner, result in results:
        lines.append(f"| {corner} | model/params/{corner}.txt | {result['generator']} |")
    lines += ["",
              "Every figure above comes from tests/model/tb_model_records.sv, which runs rtl/rx_trim_ctrl.sv",
              "and model/rhotik_rx.sv in Icarus with the corner's parameter file, summarised by",
              "scripts/model_records.py.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def generator_line(param_path):
    try:
        with open(param_path) as handle:
            first = handle.readline().strip()
    except OSError:
        return "file missing"
    return first.lstrip("# ").replace("|", "/") if first.startswith("#") else "no generator line"


def main():
    parser = argparse.ArgumentParser(description="Trim records over the whole input range on the model")
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "params"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "model_records"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "model_records.md"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)

    results = []
    try:
        image = model_run.compile_model(args.work, [CONTROLLER, TESTBENCH], "tb_model_records", "tb_model_records")
    except ModelBenchError as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    for corner in args.corners:
        param_path = os.path.join(args.params, f"{corner}.txt")
        result = {"generator": generator_line(param_path), "failures": []}
        print(f"records: {corner}, parameters from {param_path}")
        try:
            params = model_run.read_parameters(param_path)
            _, trims, unfinished = run_corner(image, param_path, args.work, corner)
            result["summary"] = summarize(trims, unfinished, params)
            result["failures"] = result["summary"]["failures"]
        except ModelBenchError as error:
            result["failures"] = [f"run failed: {error}"]
        for failure in result["failures"]:
            print(f"records: {corner}: {failure}")
        results.append((corner, result))

    write_document(args.out, results)
    print(f"records: written to {args.out}")
    return 1 if any(result["failures"] for _, result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
