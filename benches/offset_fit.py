#!/usr/bin/env python3
"""Offset referred to the comparator from one mismatch sample of offset_mc.

The deck logs the residue after each amplify phase, the decision used in it, and the comparator's own
threshold. The stage map r_k = beta r_(k-1) - s_k R + c is fitted by least squares over k >= 2, and the
threshold that the OTA's constant c adds is c / (beta - 1).
"""
import os
import re
import sys

import numpy

RESIDUE = re.compile(r"^residue\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
THRESHOLD = re.compile(r"^comparator_threshold\s+(\S+)\s*$")


class FitError(ValueError):
    pass


def read_log(text):
    residues, threshold = {}, None
    for line in text.splitlines():
        match = RESIDUE.match(line.strip())
        if match:
            step, value, decision = int(match.group(1)), float(match.group(2)), float(match.group(3))
            residues[step] = (value, 1 if decision > 0.5 else -1)
            continue
        match = THRESHOLD.match(line.strip())
        if match:
            threshold = float(match.group(1))
    if threshold is None:
        raise FitError("no comparator_threshold line in the log")
    steps = sorted(residues)
    if len(steps) < 5 or steps != list(range(steps[0], steps[0] + len(steps))):
        raise FitError(f"need at least five consecutive residues, found steps {steps}")
    return [residues[step] for step in steps], threshold


def fit_stage(residues):
    """beta, R and c of r_k = beta r_(k-1) - s_k R + c."""
    rows = [[previous, -sign, 1.0] for (previous, _), (_, sign) in zip(residues, residues[1:])]
    targets = [value for value, _ in residues[1:]]
    solution, _, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    if rank < 3:
        raise FitError("the residues do not determine beta, R and c (decisions never changed)")
    return tuple(float(value) for value in solution)


def offset_mv(text):
    residues, threshold = read_log(text)
    beta, _, constant = fit_stage(residues)
    if not 1.5 < beta < 2.0:
        raise FitError(f"fitted beta {beta:.4f} is outside (1.5, 2.0)")
    return 1e3 * (threshold + constant / (beta - 1)), beta, constant


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            offset, beta, constant = offset_mv(handle.read())
    except (OSError, FitError) as failure:
        print(f"offset_fit: {failure}", file=sys.stderr)
        return 1
    print(f"stage_beta = {beta:.5f}")
    print(f"stage_constant_mv = {1e3 * constant:.4f}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
