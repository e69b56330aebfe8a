#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

CONFIG = Path("benches/flow/config.mk").resolve()
LOCATION = "sky130hd/wimbex_seq/base"

# Timing and design-rule misses that the final report counts, beside the router's DRC and antenna counts.
FINISH_VIOLATIONS = [
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]
ROUTE_VIOLATIONS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]


def metrics(work, step):
    path = work / "logs" / LOCATION / f"{step}.json"
    if not path.is_file():
        sys.exit(f"flow: no {path}")
    return json.loads(path.read_text())


def figure(values, key):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        sys.exit(f"flow: {key} missing or not a number ({value!r})")
    return value


def main():
    # RUN FOLDER
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit("usage: benches/flow.py RUN_FOLDER (or set SIGNOFF_DIR)")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # STOCK FLOW
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME is not set")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    # ABC hangs on a long TMPDIR, so Yosys gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        sys.exit(f"flow: make failed with exit {run.returncode}, see {work / 'flow.log'}")

    # DERATE
    # The figures hold only if the routed design was timed with the SDC's derates.
    sdc = work / "results" / LOCATION / "6_final.sdc"
    if not sdc.is_file():
        sys.exit(f"flow: no {sdc}")
    constraints = sdc.read_text()
    for line in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
        if line not in constraints:
            sys.exit(f"flow: '{line}' missing from {sdc}")

    # FIGURES
    route = metrics(work, "5_2_route")
    finish = metrics(work, "6_report")
    setup = figure(finish, "finish__timing__setup__ws")
    hold = figure(finish, "finish__timing__hold__ws")
    violations = sum(figure(route, key) for key in ROUTE_VIOLATIONS)
    violations += sum(figure(finish, key) for key in FINISH_VIOLATIONS)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {int(violations)}")


if __name__ == "__main__":
    main()
