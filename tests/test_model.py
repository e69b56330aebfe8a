import os
import sys

import pytest

from wimbex_host import LSB_V, code, estimate_beta, fit_gain, offset, reconstruct

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from model_run import NAMES, run_model, write_model_parameters  # noqa: E402

DC_INPUTS_V = [-0.57, -0.25, 0.07, 0.39, 0.55]
IDEAL = dict({name: 0.0 for name in NAMES}, beta=1.8, ref_v=0.52)
NOISY = dict(IDEAL, sample_noise_v=60e-6, step_noise_v=90e-6, cmp_noise_v=0.5e-3, cmp_threshold_v=2e-3)
PAIR = [(0.0, 1, 0), (0.0, 1, 1)]
SPREAD = [(-0.6 + 0.06 * index, 0, 0) for index in range(21)]


def test_ideal_stage_converts_dc_inputs_exactly(tmp_path):
    records = run_model(tmp_path, IDEAL, PAIR + [(volt, 0, 0) for volt in DC_INPUTS_V], noise=False)
    low, high = records[:2]
    assert (low[0], high[0]) == ("0", "1")
    beta = estimate_beta(low, high)
    zero = offset(low, high, beta)
    xs = [reconstruct(record, beta) - zero for record in records[2:]]
    gain, _, fit_error = fit_gain(xs, DC_INPUTS_V)
    assert fit_error < 0.5
    assert [code(x, gain) for x in xs] == [int(512 + volt / LSB_V + 0.5) for volt in DC_INPUTS_V]


def test_noise_repeats_with_its_seed(tmp_path):
    first = run_model(tmp_path / "first", NOISY, SPREAD, seed=7)
    again = run_model(tmp_path / "again", NOISY, SPREAD, seed=7)
    other = run_model(tmp_path / "other", NOISY, SPREAD, seed=8)
    quiet = run_model(tmp_path / "quiet", NOISY, SPREAD, seed=8, noise=False)
    assert first == again
    assert first != other
    assert quiet == run_model(tmp_path / "quiet_again", NOISY, SPREAD, seed=9, noise=False)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:1] + lines[2:], "missing"),
    (lambda lines: lines + ["const_v 0.0"], "twice"),
    (lambda lines: lines + ["gain_error 0.0"], "unknown"),
    (lambda lines: lines[:-1] + [lines[-1].split()[0] + " 1.0e-3x"], "not a number"),
])
def test_bad_parameter_file_fails(tmp_path, change, words):
    good = tmp_path / "good.params"
    write_model_parameters(good, IDEAL)
    lines = ["# stage parameters"] + good.read_text().splitlines()
    bad = tmp_path / "bad.params"
    bad.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(RuntimeError, match=words):
        run_model(tmp_path / "run", IDEAL, PAIR, noise=False, parameter_file=bad)
