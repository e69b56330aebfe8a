import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from offset_fit import FitError, fit_stage, offset_mv  # noqa: E402


def log(beta, reference, constant, threshold, start=0.48, steps=6):
    """Residues of an ideal stage with a constant c and a comparator threshold, as the deck logs them."""
    lines, residue = [], start
    lines.append(f"residue 1 {residue:.9f} 0")
    for step in range(2, steps + 1):
        sign = 1 if residue > threshold else -1
        residue = beta * residue - sign * reference + constant
        lines.append(f"residue {step} {residue:.9f} {1 if sign > 0 else 0}")
    lines.append(f"comparator_threshold {threshold:.6f}")
    return "\n".join(lines)


def test_known_stage_is_recovered():
    beta, reference, constant = fit_stage([(0.48, -1), (0.384, 1), (0.2112, 1), (-0.09984, 1), (0.300288, -1)])
    assert (beta, reference, constant) == pytest.approx((1.8, 0.48, 0.0), abs=1e-9)


@pytest.mark.parametrize("constant, threshold, expected", [
    (0.005, 0.003, 3 + 5 / 0.8), (-0.005, 0.003, 3 - 5 / 0.8), (0.002, -0.010, -10 + 2 / 0.8)])
def test_offset_adds_threshold_and_constant(constant, threshold, expected):
    offset, beta, fitted = offset_mv(log(1.8, 0.48, constant, threshold))
    assert offset == pytest.approx(expected, abs=1e-3)
    assert beta == pytest.approx(1.8, abs=1e-6)
    assert fitted == pytest.approx(constant, abs=1e-6)


def test_other_beta_changes_the_weight():
    offset, _, _ = offset_mv(log(1.7, 0.42, 0.004, 0.0))
    assert offset == pytest.approx(4 / 0.7, abs=1e-3)


def test_missing_threshold_fails():
    text = log(1.8, 0.48, 0.0, 0.0).replace("comparator_threshold", "garbled")
    with pytest.raises(FitError, match="comparator_threshold"):
        offset_mv(text)


def test_short_or_gapped_log_fails():
    text = log(1.8, 0.48, 0.0, 0.0)
    with pytest.raises(FitError, match="consecutive"):
        offset_mv("\n".join(line for line in text.splitlines() if not line.startswith("residue 3")))
    with pytest.raises(FitError, match="consecutive"):
        offset_mv("residue 1 0.48 0\nresidue 2 0.38 1\ncomparator_threshold 0")
