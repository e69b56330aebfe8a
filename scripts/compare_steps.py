#!/usr/bin/env python3
"""Compare adc_dc's records at its own step cap, at half of it and at the 0.5 ns reference (make step-proof)."""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "host"))

from wimbex_host import estimate_beta  # noqa: E402

BENCHES = ["adc_step_cap", "adc_step_half", "adc_step_ref"]
LABELS = ["wake0", "est0", "est1", "dc0", "wake1", "dc1", "dc2", "dc3", "dc4", "dc5", "dc6", "dc7"]


def records(folder):
    """{label: record} from the echo lines of the three transients of one adc_dc run."""
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "train*", "train*.log"))):
        for line in open(log):
            words = line.split()
            if len(words) == 17 and words[0] == "record":
                levels = [float(word) for word in words[2:]]
                found[words[1]] = "".join("1" if level > max(levels) / 2 else "0" for level in levels)
    missing = [label for label in LABELS if label not in found]
    if missing:
        raise SystemExit(f"{folder}: no record of {', '.join(missing)}")
    return found


def main():
    root = sys.argv[1]
    moved_total = 0
    for corner in sys.argv[2:]:
        runs = {}
        for bench in BENCHES:
            folders = glob.glob(os.path.join(root, f"{bench}-{corner}", "spec", bench, corner))
            if len(folders) != 1:
                raise SystemExit(f"no run of {bench} at {corner} under {root}")
            runs[bench] = records(folders[0])
        reference = runs["adc_step_ref"]
        for bench in BENCHES[:2]:
            moved = [label for label in LABELS if runs[bench][label] != reference[label]]
            moved_total += len(moved)
            beta = estimate_beta(runs[bench]["est0"], runs[bench]["est1"])
            print(f"{corner} {bench}: {len(LABELS) - len(moved)} of {len(LABELS)} records equal to the 0.5 ns reference, "
                  f"beta {beta:.5f}" + (f", moved: {', '.join(moved)}" if moved else ""))
        print(f"{corner} adc_step_ref: beta {estimate_beta(reference['est0'], reference['est1']):.5f}")
    return 1 if moved_total else 0


if __name__ == "__main__":
    sys.exit(main())
