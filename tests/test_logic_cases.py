import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_logic_cases as cases  # noqa: E402
from model_run import NAMES, read_model_parameters, write_model_parameters  # noqa: E402

# Binary radix with the threshold at zero: 0.3 V leaves residues of 0.1, -0.3, -0.1 and 0.3 V in turn.
BINARY = dict({name: 0.0 for name in NAMES}, beta=2.0, ref_v=0.5)


def test_known_input_record():
    record, residues = cases.convert(BINARY, 0.3)
    assert record == "110011001100110"
    assert residues[:4] == pytest.approx([0.3, 0.1, -0.3, -0.1])


@pytest.mark.parametrize("force_val, record", [(0, "011111111111111"), (1, "100000000000000")])
def test_forced_first_decision(force_val, record):
    assert cases.convert(dict(BINARY, cmp_threshold_v=1e-3), 0.0, cal=1, force_val=force_val)[0] == record


def test_first_steps_carry_every_term():
    params = dict(BINARY, const_v=0.01, delta2_per_v=0.1, delta3_per_v2=0.2, settle3_per_v2=0.3, sw_offset_v=0.02,
                  sw_gain=0.05, sw_k2_per_v=0.1, sw_k3_per_v2=0.2, memory_v=0.03, cmp_threshold_v=0.005)
    r0 = 0.1 + 0.02 + 0.05 * 0.1 + 0.1 * 0.1 ** 2 + 0.2 * 0.1 ** 3
    r1 = 2 * r0 - 0.5 + 0.01 + 0.1 * r0 ** 2 + 0.2 * r0 ** 3 + 0.3 * (r0 - 0.5) ** 3
    r2 = 2 * r1 + 0.5 + 0.01 + 0.1 * r1 ** 2 + 0.2 * r1 ** 3 + 0.3 * (r1 + 0.5) ** 3 + 0.03
    record, residues = cases.convert(params, 0.1)
    assert record[:2] == "10"
    assert residues[:3] == pytest.approx([r0, r1, r2], abs=1e-12)


def test_committed_case_file_is_current():
    params = read_model_parameters(os.path.join(ROOT, cases.PARAMETERS))
    text = cases.format_cases(cases.make_cases(params), cases.PARAMETERS)
    with open(os.path.join(ROOT, cases.CASES)) as handle:
        assert handle.read() == text
    read = cases.read_cases(os.path.join(ROOT, cases.CASES))
    assert [volt for volt, _, _ in read["conversions"]][::len(cases.INPUTS_V) - 1] == [-0.6, 0.6]


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines + ["memory_v 0.0"],
    lambda lines: lines + ["gain_error 0.0"],
    lambda lines: lines[:-1] + [lines[-1].split()[0] + " 1.0e-3x"],
])
def test_garbled_parameter_file_fails(tmp_path, change):
    good = tmp_path / "good.params"
    write_model_parameters(good, BINARY)
    bad = tmp_path / "bad.params"
    bad.write_text("\n".join(change(good.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError):
        cases.main(["--params", str(bad), "--out", str(tmp_path / "cases.txt")])
    assert not (tmp_path / "cases.txt").exists()


@pytest.mark.parametrize("old, new", [
    ("# Generated", "# Written"),
    ("estimate 0 ", "estimate 2 "),
    ("convert -0.6 ", "convert -0.6x "),
    ("convert 0.0 011101110100110", "convert 0.0 01110111010011"),
    ("convert 0.0 011101110100110", "convert 0.0 011101110102110"),
    (" 1023\n", " 1024\n"),
    ("gain ", "gain_lsb "),
])
def test_garbled_case_file_fails(tmp_path, old, new):
    with open(os.path.join(ROOT, cases.CASES)) as handle:
        text = handle.read()
    assert old in text
    bad = tmp_path / "cases.txt"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        cases.read_cases(bad)
