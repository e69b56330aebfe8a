import os
import re

RUN_LINE = re.compile(r"^\* run at \S+, ([-\d.]+) V, ([-\d.]+) C")


def run_corner(case):
    """(corner, supply, temperature) of a signoff run folder, from the first line of its deck."""
    with open(os.path.join(case, "run.sp")) as handle:
        match = RUN_LINE.match(handle.readline())
    if not match:
        raise SystemExit(f"{case}/run.sp does not open with the corner line")
    return os.path.basename(case).split("_temp_")[0], match.group(1), f"{float(match.group(2)):g}"


def caption(figure, case, bench):
    """The corner and the command that repeats the run, along the figure's foot."""
    corner, supply, temperature = run_corner(case)
    figure.text(0.01, 0.01, f"{corner}, {supply} V, {temperature} °C: signoff sim signoff/wimbex.toml {bench} "
                f"--corner {corner} --at temp={temperature}", fontsize=6.5, color="0.3")
