#!/usr/bin/env python3
import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "benches/long/crossings.toml"
LIMITS = ["signoff/wimbex.limits.toml", "signoff/wimbex.toml"]
OUT = "build/crossings"
TABLE = "doc/tables/crossings.md"
SLOTS = 2

# ngspice processes a command bench starts at once; every deck runs one
PROCESSES = {}

ECHO = re.compile(r'^\s*echo\s+"([a-z_][a-z0-9_]*) = ', re.IGNORECASE)
PRINT = re.compile(r"^\s*print\s+(.+)$", re.IGNORECASE)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"


# CONFIGURATION AND LIMITS
def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def limits():
    rows = {}
    for path in LIMITS:
        for spec in load(path).get("spec", []):
            if spec.get("stretch"):
                continue
            entry = rows.setdefault(spec["figure"], {"min": None, "max": None, "rows": [], "unit": ""})
            if "min" in spec:
                entry["min"] = spec["min"] if entry["min"] is None else max(entry["min"], spec["min"])
            if "max" in spec:
                entry["max"] = spec["max"] if entry["max"] is None else min(entry["max"], spec["max"])
            entry["rows"].append(spec["name"])
            entry["unit"] = spec.get("unit", entry["unit"])
    return rows


def deck_figures(deck):
    # The deck's own results are what it echoes or prints by name. The meas lines that only feed its
    # arithmetic print under their own names too, and are left out of the table.
    names = []
    inside = False
    with open(deck) as handle:
        for line in handle:
            if line.strip().lower() == ".control":
                inside = True
            elif line.strip().lower() == ".endc":
                inside = False
            elif inside:
                match = ECHO.match(line)
                if match:
                    found = [match.group(1)]
                else:
                    match = PRINT.match(line)
                    found = match.group(1).split() if match else []
                for name in found:
                    if re.fullmatch(r"[a-z_][a-z0-9_]*", name, re.IGNORECASE) and name not in names:
                        names.append(name)
    return names


# RUNS
def command(bench, crossing):
    return ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--out", f"{OUT}/{bench}_{crossing}", "-j", "1"]


def run_all(queue, weights, report):
    # signoff empties the --out folder first, so its output goes to a log beside the folder
    results = {}
    running = {}
    free = SLOTS
    while queue or running:
        while queue and free >= weights[queue[0][0]]:
            bench, crossing = queue.pop(0)
            log = open(f"{OUT}/{bench}_{crossing}.log", "w")
            log.write(" ".join(command(bench, crossing)) + "\n")
            log.flush()
            process = subprocess.Popen(command(bench, crossing), stdout=log, stderr=subprocess.STDOUT)
            running[process] = (bench, crossing, log, time.monotonic())
            free -= weights[bench]
            report(f"{bench} {crossing}: started")
        for process in [p for p in running if p.poll() is not None]:
            bench, crossing, log, start = running.pop(process)
            log.close()
            free += weights[bench]
            with open(f"{OUT}/{bench}_{crossing}.log") as handle:
                output = handle.read().split("\n", 1)[1]
            minutes = (time.monotonic() - start) / 60
            results[(bench, crossing)] = {"code": process.returncode, "output": output, "minutes": minutes}
            report(f"{bench} {crossing}: exit {process.returncode}, {minutes:.1f} min")
        time.sleep(1)
    return results


def read_figures(bench, crossing, names):
    values = {}
    logs = glob.glob(f"{OUT}/{bench}_{crossing}/spec/{bench}/*/run.log")
    if len(logs) != 1:
        return values
    pattern = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*" + NUMBER + r"\b", re.IGNORECASE)
    with open(logs[0], errors="replace") as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def failure(result):
    lines = [line.strip() for line in result["output"].splitlines() if line.strip()]
    reason = next((line for line in lines if not line.startswith("Not a sign-off")), f"exit {result['code']}")
    reason = re.sub(r"^\S+ \S+: ", "", reason)
    return reason.replace("|", "/")[:140]


# TABLE
def number(value):
    if math.isnan(value) or math.isinf(value):
        return str(value)
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def judge(values, limit):
    low, high = limit["min"], limit["max"]
    bad = [v for v in values if math.isnan(v) or (low is not None and v < low) or (high is not None and v > high)]
    if bad:
        nan = [v for v in bad if math.isnan(v)]
        if nan:
            return nan[0], True
        under = [v for v in bad if low is not None and v < low]
        return (min(under) if under else max(bad)), True

    def room(value):
        gaps = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
        return min(gaps)

    return min(values, key=room), False


def bound(limit):
    low, high = limit["min"], limit["max"]
    unit = f" {limit['unit']}" if limit["unit"] else ""
    if low is not None and high is not None:
        text = f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"≥ {low:g}{unit}"
    else:
        text = f"≤ {high:g}{unit}"
    return f"{text} ({', '.join(limit['rows'])})"


def cell(bench, crossing, name, figures, results, rows):
    result = results.get((bench, crossing))
    if result is None:
        return "**FAILED**: not run"
    values = figures.get((bench, crossing), {})
    if result["code"] != 0 or not values:
        return f"**FAILED**: {failure(result)}" if result["code"] != 0 else "**FAILED**: no figure printed"
    if name not in values:
        return "**FAILED**: not printed"
    found = values[name]
    limit = rows.get(f"{bench}.{name}")
    if limit:
        worst, missed = judge(found, limit)
        return f"**MISS** {number(worst)}" if missed else number(worst)
    if len(found) == 1 or min(found) == max(found):
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def write(path, config, names, figures, results, rows, started, wall, invocation):
    crossings = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    misses = sum(1 for b in benches for x in crossings for n in names[b] if cell(b, x, n, figures, results, rows).startswith("**MISS"))
    failed = sum(1 for b in benches for x in crossings for n in names[b] if cell(b, x, n, figures, results, rows).startswith("**FAILED"))

    lines = [
        f"Generated by scripts/crossings.py from the run started {started:%Y-%m-%d %H:%M} UTC by `{invocation}` "
        f"on {revision or 'an unknown revision'}, each column one `signoff sim {CONFIG} BENCH --corner CROSSING "
        f"--out {OUT}/BENCH_CROSSING -j 1` for every bench, two at a time.",
        "",
        "# Corner crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's supply, temperature and "
        "process ranges. The cells are those of sign-off. The drawn leaves ota and mdac_array are simulated from "
        "their capacitance extraction wherever a bench holds them, and every other block from its schematic.",
        "",
        "| Crossing | Process | vdda (V) | vddd (V) | Temperature (°C) | Resistors and capacitors |",
        "|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        rc = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['params']['vddd']} | "
                     f"{corner['temp']} | {rc} |")
    lines += [
        "",
        "## Figures",
        "",
        "A limit is applied at every crossing, also where its row names fewer corners in sign-off. Where a bench "
        "prints a figure more than once (the loop networks of ota_loop, the three voltages of tgate_ron, the two "
        "start-ups of bias_start), a limited figure shows its worst value and any other its range. A miss is "
        "marked **MISS** and a run that failed or printed nothing **FAILED**. Note that mdac_settle takes the "
        "step of the estimation conversion (about -0.52 V), not the 0.578 V step at the edge of the redundancy window.",
        "",
        "| Bench | Figure | Limit | " + " | ".join(crossings) + " |",
        "|---|---|---|" + "---|" * len(crossings),
    ]
    for bench in benches:
        for name in names[bench]:
            limit = rows.get(f"{bench}.{name}")
            entries = [cell(bench, crossing, name, figures, results, rows) for crossing in crossings]
            lines.append(f"| {bench} | {name} | {bound(limit) if limit else ''} | " + " | ".join(entries) + " |")
    lines += [
        "",
        f"The run gave {misses} misses and {failed} failed entries.",
        "",
        "## Run times",
        "",
        f"The whole run took {wall:.0f} minutes of wall time on the shared machine. The minutes of each run:",
        "",
        "| Bench | " + " | ".join(crossings) + " |",
        "|---|" + "---|" * len(crossings),
    ]
    for bench in benches:
        times = []
        for crossing in crossings:
            result = results.get((bench, crossing))
            times.append(f"{result['minutes']:.1f}" if result else "not run")
        lines.append(f"| {bench} | " + " | ".join(times) + " |")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run each bench at each crossing and tabulate the figures.")
    parser.add_argument("--table", default=TABLE)
    args = parser.parse_args()

    config = load(CONFIG)
    rows = limits()
    names = {}
    weights = {}
    for bench in config["bench"]:
        if "deck" in bench:
            names[bench["name"]] = deck_figures(bench["deck"])
            weights[bench["name"]] = 1
        else:
            if bench["name"] not in PROCESSES:
                raise SystemExit(f"{bench['name']}: a command bench needs its process count in PROCESSES")
            names[bench["name"]] = []
            weights[bench["name"]] = PROCESSES[bench["name"]]
        if weights[bench["name"]] > SLOTS:
            raise SystemExit(f"{bench['name']}: runs more ngspice processes at once than the {SLOTS} allowed")
        for figure in rows:
            owner, name = figure.split(".", 1)
            if owner == bench["name"] and name not in names[owner]:
                names[owner].append(name)

    invocation = "make crossings" if os.environ.get("MAKELEVEL") else "python3 scripts/crossings.py"
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    os.makedirs(OUT, exist_ok=True)
    journal = open(os.path.join(OUT, "run.log"), "w")

    def report(text):
        stamp = f"{(time.monotonic() - clock) / 60:6.1f} min  {text}"
        print(stamp, flush=True)
        journal.write(stamp + "\n")
        journal.flush()

    report(f"started {started:%Y-%m-%d %H:%M:%S} UTC")

    # Crossing by crossing, so the first one's times are known early
    queue = [(bench["name"], corner["name"]) for corner in config["corner"] for bench in config["bench"]]
    results = run_all(queue, weights, report)

    wall = (time.monotonic() - clock) / 60
    figures = {key: read_figures(key[0], key[1], names[key[0]]) for key in results}
    write(args.table, config, names, figures, results, rows, started, wall, invocation)
    report(f"finished, {wall:.1f} min, table in {args.table}")
    journal.close()


if __name__ == "__main__":
    sys.exit(main())
