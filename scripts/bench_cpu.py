#!/usr/bin/env python3
# CPU time of one run of each bench

import argparse
import os
import re
import resource
import subprocess
import sys

RECEIVER = "signoff/rhotik.toml"
CORE = "signoff/rhotik_core.toml"
BENCHES = [(RECEIVER, bench) for bench in ["ac", "ac_light", "noise_trimmed", "loop", "startup", "dac", "comparator", "eye",
                                           "trim", "trim38", "drift", "receiver", "controller",
                                           "model", "logic", "flow", "dcc_ac", "dcc_loop", "dcc_startup",
                                           "rssi", "rssi_pattern", "overload_high", "dcc_release",
                                           "ac_low", "loop_low", "dac_low", "trim_low", "overload",
                                           "range_switch"]]
BENCHES.append((CORE, "core"))

# Slowest corner of each bench that searches, as measured, so that every run of it is booked at its
# dearest. Every other bench is timed at tt.
CORNERS = {"eye": "tt", "overload_high": "ss_hot", "rssi_pattern": "ss_cold", "overload": "ss_cold",
           "range_switch": "ss_cold"}

# Input levels of a bench whose rows run it at several, as a label and the --at of signoff sim.
# Each level is timed on its own because a searching level costs far more than a plain one, and
# the bench's runs are shared equally between its levels.
LEVELS = {"eye": [("20 uA", "iin_pp=2e-05"), ("400 uA", "iin_pp=0.0004")],
          "overload": [("80 uA", "iin_pp=8e-05"), ("400 uA", "iin_pp=0.0004"), ("1 mA", "iin_pp=0.001"),
                       ("2 mA", "iin_pp=0.002")],
          "range_switch": [("up", "range_from=0"), ("down", "range_from=1")],
          "rssi": [("high range", "range_low=0"), ("low range", "range_low=1")]}

# Levels whose runs are not equal in number, told apart by a tag in their run folders' names; the
# level tagged None takes every folder that carries no other tag. The rssi bench's mismatch samples
# run in the high range only.
FOLDER_TAGS = {"rssi": [None, "_range_low_1"]}

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")


class TimingError(Exception):
    pass


def timed_runs(bench):
    """(label, corner, --at or None) of each run that times a bench."""
    corner = CORNERS.get(bench, "tt")
    if bench not in LEVELS:
        return [(bench, corner, None)]
    return [(f"{bench} at {label}", corner, at) for label, at in LEVELS[bench]]


def level_runs(folders, bench):
    """Runs of each level of a bench, from the names of its run folders."""
    if bench not in FOLDER_TAGS:
        return [share_runs(len(folders), bench)] * len(LEVELS.get(bench, [None]))
    tags = FOLDER_TAGS[bench]
    counts = [len([name for name in folders if tag and tag in name]) for tag in tags]
    rest = len([name for name in folders if not any(tag and tag in name for tag in tags)])
    if tags.count(None) != 1:
        raise TimingError(f"{bench} needs exactly one level that takes the untagged folders")
    counts[tags.index(None)] = rest
    return counts


def share_runs(runs, bench):
    """Runs of each level of a bench, from the runs of the whole bench."""
    levels = len(LEVELS.get(bench, [None]))
    if runs % levels:
        raise TimingError(f"{bench} made {runs} runs, which its {levels} levels do not share equally")
    return runs // levels


def run_figures(text, bench):
    """Figure names that signoff sim printed for each run of a bench, one list a run."""
    line_start = re.compile(rf"^{re.escape(bench)}(?: \S+)*: (.*)$")
    runs = []
    for line in text.splitlines():
        match = line_start.match(line.strip())
        if match:
            runs.append([item.split("=")[0] for item in match.group(1).split(", ") if FIGURE.match(item)])
    return runs


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def time_bench(config, bench, corner, at):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    print(f"cpu: {' '.join(command)}")
    before = children_cpu()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = children_cpu() - before

    # A row that is missed also ends the call with an error, and its run still counts, so only a run
    # that printed no figure is a failure
    runs = run_figures(result.stdout, bench)
    if not runs or not all(runs):
        raise TimingError(f"{bench} at {corner} printed no figure:\n{result.stdout}{result.stderr}")
    if len(runs) > 1:
        raise TimingError(f"{bench} at {corner} made {len(runs)} runs, where one was timed:\n{result.stdout}")
    if result.returncode != 0:
        print(f"cpu: {bench}: a row missed at {corner}, the run is timed all the same")
    return seconds


def time_extraction(config, cell):
    before = children_cpu()
    result = subprocess.run(["signoff", "extract", config, cell], capture_output=True, text=True)
    seconds = children_cpu() - before
    if result.returncode != 0:
        raise TimingError(f"extraction of {cell} failed:\n{result.stdout}{result.stderr}")
    return seconds


def count_runs(runs_home, config, bench, fault=None):
    """Number of run folders of a bench in a whole signoff run, or in one of its faults."""
    return len(run_folders(runs_home, config, bench, fault))


def run_folders(runs_home, config, bench, fault=None):
    """Run folders of a bench in a whole signoff run, or in one of its faults."""
    name = os.path.splitext(os.path.basename(config))[0]
    folder = os.path.join(runs_home, name)
    if fault:
        folder = os.path.join(folder, "faults", fault, "run")
    folder = os.path.join(folder, "spec", bench)
    if not os.path.isdir(folder):
        raise TimingError(f"no run folders under {folder}; run signoff run first")
    return [entry for entry in os.listdir(folder) if os.path.isdir(os.path.join(folder, entry))]


def fault_benches(runs_home, config):
    """(fault, bench) for every fault of a whole signoff run, from the benches it reran."""
    name = os.path.splitext(os.path.basename(config))[0]
    folder = os.path.join(runs_home, name, "faults")
    if not os.path.isdir(folder):
        return []
    found = []
    for fault in sorted(os.listdir(folder)):
        spec = os.path.join(folder, fault, "run", "spec")
        if os.path.isdir(spec):
            found += [(fault, bench) for bench in sorted(os.listdir(spec))]
    return found


def table_text(rows):
    """Markdown table of (label, corner, runs, seconds a run) rows with their total."""
    total = sum(runs * per_run for _, _, runs, per_run in rows)
    lines = ["<!-- Generated by scripts/bench_cpu.py; do not edit. -->", "",
             "| Bench | Corner timed | Runs in CI | CPU a run (s) | CPU in CI (min) |",
             "|---|---|---|---|---|"]
    lines += [f"| {label} | {corner} | {runs} | {per_run:.1f} | {runs * per_run / 60:.1f} |"
              for label, corner, runs, per_run in rows]
    lines.append(f"| all | | {sum(runs for _, _, runs, _ in rows)} | | {total / 60:.1f} |")
    return "\n".join(lines) + "\n", total


def check_bench(name):
    configs = [config for config, bench in BENCHES if bench == name]
    if not configs:
        raise TimingError(f"no bench {name} in the list")
    for label, corner, at in timed_runs(name):
        seconds = time_bench(configs[0], name, corner, at)
        print(f"cpu: {label}: {seconds:.1f} s a run at {corner}")


def write_table(runs_home, out):
    rows = []
    per_bench = {}
    for config, bench in BENCHES:
        counts = level_runs(run_folders(runs_home, config, bench), bench)
        for (label, corner, at), runs in zip(timed_runs(bench), counts):
            seconds = time_bench(config, bench, corner, at)
            print(f"cpu: {label}: {seconds:.1f} s a run at {corner}, {runs} runs in the last signoff run")
            rows.append((label, corner, runs, seconds))
        per_bench[bench] = (corner, seconds)

    # A fault reruns its row's bench, so its runs cost as much as the bench's own
    for fault, bench in fault_benches(runs_home, RECEIVER):
        if bench not in per_bench:
            raise TimingError(f"fault {fault} reran {bench}, which has no timing")
        if bench in LEVELS:
            raise TimingError(f"fault {fault} reran {bench}, whose levels it does not say")
        runs = count_runs(runs_home, RECEIVER, bench, fault)
        print(f"cpu: fault {fault}: {runs} runs of {bench}")
        corner, seconds = per_bench[bench]
        rows.append((f"fault {fault} ({bench})", corner, runs, seconds))

    # make extracted extracts the layout once for the merged netlist, and each signoff run of the core
    # and receiver configurations once more
    seconds = time_extraction(CORE, "rx_core")
    print(f"cpu: extraction of rx_core: {seconds:.1f} s, three times in CI")
    rows.append(("rx_core extraction", "-", 3, seconds))

    text, total = table_text(rows)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"cpu: {total / 60:.1f} CPU minutes in all, written to {out}")


def main():
    parser = argparse.ArgumentParser(description="Measure the CPU time of one run of each bench")
    parser.add_argument("--out", default="doc/cpu_table.md")
    parser.add_argument("--runs", default="build/signoff",
                        help="folder of a whole signoff run, for the run counts (default build/signoff)")
    parser.add_argument("--bench", help="time only this bench and print its line, writing no table")
    args = parser.parse_args()

    try:
        if args.bench:
            check_bench(args.bench)
        else:
            write_table(args.runs, args.out)
    except TimingError as error:
        print(f"cpu: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
