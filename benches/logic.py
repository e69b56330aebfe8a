#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from make_logic_cases import CASES, PARAMETERS, read_cases  # noqa: E402

SEQUENCER = os.path.join(ROOT, "rtl", "wimbex_seq.sv")
MODEL = os.path.join(ROOT, "rtl", "wimbex_model.sv")
BENCH_DIR = os.path.join(ROOT, "benches", "logic")
SHOWN_FAILURES = 20

# name, sources, plusargs, (figure, count of what was checked)
BENCHES = [
    ("wimbex_seq_tb", [SEQUENCER, MODEL],
     [f"+params={os.path.join(ROOT, PARAMETERS)}", "+noise=0", "+seed=1", f"+cases={os.path.join(ROOT, CASES)}"],
     ("failures", "checks")),
    ("wimbex_seq_reset_tb", [SEQUENCER], [], ("unknowns", "samples")),
]


class BenchError(RuntimeError):
    pass


def count(log, name, bench):
    found = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{bench}: {len(found)} lines '{name} = N' in its log, where one is needed")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{bench}: '{name} = {found[0]}' is not a count")
    return int(found[0])


def run_bench(folder, name, sources, plusargs, figures):
    image = os.path.join(folder, f"{name}.vvp")
    source = os.path.join(BENCH_DIR, f"{name}.sv")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", image] + sources + [source],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    # vvp can exit 0 after $fatal or $error, so the log is read too.
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", log, re.MULTILINE):
        raise BenchError(f"{name}: simulation failed (log in {folder})\n{log[-2000:]}")
    if "$finish called" not in log:
        raise BenchError(f"{name}: simulation ended before $finish (log in {folder})")

    figure, coverage = figures
    value = count(log, figure, name)
    if count(log, coverage, name) == 0:
        raise BenchError(f"{name}: {coverage} = 0, so nothing was checked")
    return figure, value, [line for line in log.splitlines() if line.startswith(("FAIL", "unknown output"))]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    if not folder:
        print("logic: no $SIGNOFF_DIR and no folder on the command line", file=sys.stderr)
        return 2
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    status = 0
    try:
        read_cases(os.path.join(ROOT, CASES))
    except (OSError, ValueError) as failure:
        print(f"logic: {failure}", file=sys.stderr)
        return 1
    for name, sources, plusargs, figures in BENCHES:
        try:
            figure, value, findings = run_bench(folder, name, sources, plusargs, figures)
        except (OSError, BenchError) as failure:
            print(f"logic: {failure}", file=sys.stderr)
            status = 1
            continue
        for line in findings[:SHOWN_FAILURES]:
            print(f"# {name}: {line}")
        if len(findings) > SHOWN_FAILURES:
            print(f"# {name}: {len(findings) - SHOWN_FAILURES} more in {name}.log")
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
