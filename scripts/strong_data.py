#!/usr/bin/env python3
# Strong data record

import argparse
import os
import re
import shlex
import subprocess
import sys

CONFIG = "signoff/rhotik.toml"
BENCH = "eye"
RSSI_BENCH = "rssi_pattern"
CORNERS = ["tt", "ss_cold"]
AMPLITUDES = [20e-6, 40e-6, 100e-6, 200e-6, 400e-6]
RSSI_AMPLITUDES = [40e-6, 100e-6, 200e-6, 400e-6]
SEARCH_FROM = 200e-6
RUNS = "build/strong_data"
UNSETTLED = "ngspice: error: the canceller search did not settle"
REQUIRED = ("eye_mv", "pwd_pct")
SEARCHED = ("settled_ua", "trials", "rssi_shift_db")

RUN_LINE = re.compile(r"^(\S+) (\S+) iin_pp=(\S+): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class StrongDataError(Exception):
    pass


def sim_command(jobs, bench=BENCH, amplitudes=AMPLITUDES):
    sweep = ",".join(f"{amplitude:g}" for amplitude in amplitudes)
    return ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--at", f"iin_pp={sweep}",
            "-j", str(jobs), "--out", os.path.join(RUNS, bench)]


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise StrongDataError(f"{where}: {text!r} is not a number") from None


def parse_runs(text, bench=BENCH):
    """Figures of each run in the output of signoff sim, keyed by corner and amplitude in A.

    A run whose search did not settle maps to None. Figures printed as a range (several values
    in one run) are kept as text, because only single values are recorded.
    """
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = RUN_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        corner = match.group(2)
        amplitude = _number(match.group(3), f"line {number}")
        rest = match.group(4)
        key = (corner, amplitude)
        if key in runs:
            raise StrongDataError(f"line {number}: a second run at {corner}, {amplitude:g} A")
        if rest.startswith(UNSETTLED):
            runs[key] = None
            continue
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE.match(item)
            if not figure and "error:" in rest:
                raise StrongDataError(f"line {number}: the run at {corner}, {amplitude:g} A failed: {rest[:120]}")
            if not figure:
                raise StrongDataError(f"line {number}: garbled figure {item[:60]!r}")
            name, value = figure.groups()
            figures[name] = value if ".." in value else _number(value, f"line {number}, {name}")
        runs[key] = figures
    return runs


def _single(figures, name, where):
    value = figures.get(name)
    if value is None:
        raise StrongDataError(f"{where}: no {name}")
    if isinstance(value, str):
        raise StrongDataError(f"{where}: {name} has several values ({value})")
    return value


def _find_run(runs, corner, amplitude):
    return next((key for key in runs if key[0] == corner and abs(key[1] - amplitude) <= 1e-9 * amplitude), None)


def _rssi_figures(rssi_runs, corner, amplitude, where):
    """Settled current, trials and RSSI shift of the searching RSSI run at this point, if it has one."""
    if rssi_runs is None or not any(abs(amplitude - level) <= 1e-9 * level for level in RSSI_AMPLITUDES):
        return {}
    key = _find_run(rssi_runs, corner, amplitude)
    if key is None:
        raise StrongDataError(f"{where}: no {RSSI_BENCH} run")
    figures = rssi_runs[key]
    if figures is None:
        return {"rssi_run": "did not settle"}
    found = {"rssi_run": "searched"}
    for name in SEARCHED:
        found["rssi_run_" + name] = _single(figures, name, f"{where}, {RSSI_BENCH}")
    found["rssi_run_above_mean_pct"] = (found["rssi_run_settled_ua"] * 1e-6 / (amplitude / 2) - 1) * 100
    return found


def build_rows(runs, rssi_runs=None, corners=CORNERS, amplitudes=AMPLITUDES):
    """One row a corner and amplitude, in that order; a missing run fails.

    rssi_runs, where given, are searching RSSI runs whose settled current and RSSI shift are
    added to the rows at RSSI_AMPLITUDES.
    """
    rows = []
    for corner in corners:
        for amplitude in amplitudes:
            where = f"{corner}, {amplitude * 1e6:g} uA pk-pk"
            key = _find_run(runs, corner, amplitude)
            if key is None:
                raise StrongDataError(f"{where}: no run")
            figures = runs[key]
            mean = amplitude / 2
            row = {"corner": corner, "amplitude": amplitude, "mean": mean}
            row.update(_rssi_figures(rssi_runs, corner, amplitude, where))
            if figures is None:
                row["start"] = "did not settle"
                rows.append(row)
                continue
            searched = "settled_ua" in figures
            if amplitude >= SEARCH_FROM * (1 - 1e-9) and not searched:
                raise StrongDataError(f"{where}: the deck did not search")
            if amplitude < SEARCH_FROM * (1 - 1e-9) and searched:
                raise StrongDataError(f"{where}: the deck searched below {SEARCH_FROM * 1e6:g} uA pk-pk")
            for name in REQUIRED:
                row[name] = _single(figures, name, where)
            if "jitter_ps" in figures:
                row["jitter_ps"] = _single(figures, "jitter_ps", where)
            if searched:
                for name in SEARCHED:
                    row[name] = _single(figures, name, where)
                row["start"] = "searched"
                row["current"] = row["settled_ua"] * 1e-6
            else:
                row["start"] = "mean"
                row["current"] = mean
            row["above_mean_pct"] = (row["current"] / mean - 1) * 100
            rows.append(row)
    return rows


def _cell(row, name, form):
    return form.format(row[name]) if name in row else "-"


def render(rows, command, commit):
    jitter = any("jitter_ps" in row for row in rows)
    lines = [
        f"<!-- Generated by scripts/strong_data.py from make strong-data ({command}); do not edit. -->",
        "",
        "# Receiver under strong data",
        "",
        "`make strong-data` runs the eye bench (benches/eye.sp) at tt and ss_cold over the amplitudes below, "
        "and the rssi_pattern bench (benches/rssi_pattern.sp) from 40 uA pk-pk, and writes this record. CI "
        "does not run it. From 200 uA pk-pk the eye deck searches the current that the canceller holds under "
        "the patterns (benches/canceller_search.inc) and judges the run at that current. Below, it starts the "
        "canceller at the patterns' mean, where the path is nearly linear. The rssi_pattern deck searches at "
        f"every amplitude. This record was made at commit {commit}, with rx_core extracted and the other "
        "blocks from their schematics.",
        "",
        "The RSSI column is 20 log10 of the reading averaged over the patterns at the settled current against "
        "the DC reading at the patterns' mean, which is twice the optical dB. A run whose search did not "
        "settle has no figures.",
        "",
    ]
    header = ["Corner", "Amplitude (uA pk-pk)", "Eye run start", "Trials", "Canceller current (uA)",
              "Above the mean (%)", "eye_mv (mV)", "pwd_pct (%)"]
    if jitter:
        header.append("jitter_ps (ps)")
    header += ["RSSI run current (uA)", "Above the mean (%)", "RSSI against DC (dB)"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for row in rows:
        cells = [row["corner"], f"{row['amplitude'] * 1e6:g}", row["start"]]
        if row["start"] == "did not settle":
            cells += ["-"] * (5 + jitter)
        else:
            cells += [_cell(row, "trials", "{:.0f}"), f"{row['current'] * 1e6:.1f}",
                      f"{row['above_mean_pct']:+.1f}", _cell(row, "eye_mv", "{:.1f}"), _cell(row, "pwd_pct", "{:.2f}")]
            if jitter:
                cells.append(_cell(row, "jitter_ps", "{:.1f}"))
        if row.get("rssi_run") == "did not settle":
            cells += ["did not settle", "-", "-"]
        else:
            cells += [_cell(row, "rssi_run_settled_ua", "{:.1f}"), _cell(row, "rssi_run_above_mean_pct", "{:+.1f}"),
                      _cell(row, "rssi_run_rssi_shift_db", "{:+.2f}")]
        lines.append("| " + " | ".join(cells) + " |")
    if not jitter:
        lines += ["", "The eye script printed no jitter_ps in these runs."]
    return "\n".join(lines) + "\n"


def plot(rows, path, commit):
    """RSSI shift, pulse-width distortion and jitter against amplitude, one line a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (rssi_axes, edge_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in sorted({row["corner"] for row in rows}, key=CORNERS.index):
        mine = [row for row in rows if row["corner"] == corner]
        shift = [(row["amplitude"] * 1e6, row["rssi_run_rssi_shift_db"]) for row in mine
                 if "rssi_run_rssi_shift_db" in row]
        if shift:
            rssi_axes.plot(*zip(*shift), marker="o", label=corner)
        distortion = [(row["amplitude"] * 1e6, row["pwd_pct"] / 100 * 800) for row in mine if "pwd_pct" in row]
        jitter = [(row["amplitude"] * 1e6, row["jitter_ps"]) for row in mine if "jitter_ps" in row]
        if distortion:
            edge_axes.plot(*zip(*distortion), marker="o", linestyle="--", label=f"{corner} pulse-width distortion")
        if jitter:
            edge_axes.plot(*zip(*jitter), marker="s", label=f"{corner} jitter")
    rssi_axes.axhspan(-1, 1, color="0.9", label="DC error band")
    rssi_axes.set(xscale="log", xlabel="PRBS7 amplitude (uA pk-pk)", ylabel="RSSI under data against DC (dB)",
                  title="RSSI at the settled current")
    edge_axes.set(xscale="log", xlabel="PRBS7 amplitude (uA pk-pk)", ylabel="ps",
                  title="Edge timing at the slicing level")
    for axes in (rssi_axes, edge_axes):
        axes.set_xticks([amplitude * 1e6 for amplitude in AMPLITUDES])
        axes.set_xticklabels([f"{amplitude * 1e6:g}" for amplitude in AMPLITUDES])
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.grid(True, which="major", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"make strong-data at {commit}, core extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def read_or_run(log, command):
    """Output of signoff sim, from a saved log or from a run written to the run folder."""
    if log:
        print(f"strong data: reading {log}")
        with open(log) as handle:
            return handle.read()
    print(f"strong data: {shlex.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    folder = command[command.index("--out") + 1]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    print(f"strong data: signoff sim ended with {result.returncode}, output in {folder}/sim.log")
    return result.stdout


def commit_id():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise StrongDataError("git gave no commit")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Run the eye bench under strong data and write its record")
    parser.add_argument("--out", default="doc/strong_data.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--log", help="read this output of an earlier eye run instead of running it")
    parser.add_argument("--rssi-log", help="read this output of an earlier rssi_pattern run instead of running it")
    parser.add_argument("--plot", help="also draw the RSSI shift and the edge timing against amplitude into this PNG")
    args = parser.parse_args()

    commands = [sim_command(args.jobs), sim_command(args.jobs, RSSI_BENCH, RSSI_AMPLITUDES)]
    try:
        texts = [read_or_run(log, command) for log, command in zip([args.log, args.rssi_log], commands)]
        runs = parse_runs(texts[0])
        rssi_runs = parse_runs(texts[1], RSSI_BENCH)
        print(f"strong data: {len(runs)} eye runs and {len(rssi_runs)} rssi_pattern runs read")
        rows = build_rows(runs, rssi_runs)
        commit = commit_id()
        record = render(rows, "; ".join(shlex.join(command) for command in commands), commit)
    except (OSError, StrongDataError) as error:
        print(f"strong data: error: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as handle:
        handle.write(record)
    print(f"strong data: wrote {args.out}")
    if args.plot:
        plot(rows, args.plot, commit)
        print(f"strong data: drew {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
