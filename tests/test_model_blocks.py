import math
import random
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import model_blocks as blocks  # noqa: E402

MAP = {"beta": 1.7931, "ref_v": 0.5172, "const_v": -4.1e-4, "delta2_per_v": 2.3e-3, "delta3_per_v2": -6.5e-3,
       "settle3_per_v2": 1.8e-2}
SWITCH = {"sw_offset_v": 3.0e-4, "sw_gain": -2.2e-3, "sw_k2_per_v": 1.5e-3, "sw_k3_per_v2": -4.0e-3}


# SYNTHETIC CONVERSIONS
def synthetic_rows(plan, held=None):
    """(input, [T output, r1 ... rK]) that the core deck would print for a circuit with exactly MAP."""
    params = [MAP[name] for name in blocks.NAMES[:6]]
    rows = []
    for conversion in plan:
        volt = conversion["volt"]
        residue = held(volt) if held else volt
        residues = [residue]
        for sign in conversion["decisions"]:
            residue = blocks.stage(params, residue, sign)
            residues.append(residue)
        rows.append((volt, residues))
    return rows


def core_log(plan, rows, skip=None, replace=None):
    lines = ["Circuit: wimbex", "Note: Simulation executed from .control section"]
    for index, (volt, residues) in enumerate(rows):
        lines.append(f"sample {index} {volt!r}")
        for step, value in enumerate(residues):
            lines.append(f"residue {index} {step} {value!r}")
    if skip:
        lines.remove(skip)
    if replace:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    return "\n".join(lines) + "\n"


def test_map_fit_recovers_known_stage():
    plan, _, _ = blocks.core_plan()
    rows = blocks.read_core(core_log(plan, synthetic_rows(plan)), plan, "core.log")
    fitted = blocks.fit_stage(blocks.map_points(plan, rows))
    for name, value in MAP.items():
        assert fitted[name] == pytest.approx(value, abs=1e-9), name
    assert fitted["rms_v"] < 1e-12


def test_map_fit_with_the_decision_before():
    plan, _, _ = blocks.core_plan()
    params = [MAP[name] for name in blocks.NAMES[:6]]
    points, before = [], []
    for conversion in plan:
        residue, decisions = conversion["volt"], conversion["decisions"]
        residue = blocks.stage(params, residue, decisions[0])
        for step in range(1, len(decisions)):
            following = blocks.stage(params, residue, decisions[step]) + 2.9e-3 * decisions[step - 1]
            points.append((residue, decisions[step], following))
            before.append(decisions[step - 1])
            residue = following
    fitted = blocks.fit_stage(points, before)
    for name, value in MAP.items():
        assert fitted[name] == pytest.approx(value, abs=1e-9), name
    assert fitted["memory_v"] == pytest.approx(2.9e-3, abs=1e-12)


def test_map_fit_is_independent_of_point_order():
    plan, _, _ = blocks.core_plan()
    points = blocks.map_points(plan, synthetic_rows(plan))
    forward = blocks.fit_stage(points)
    backward = blocks.fit_stage(points[::-1])
    for name in MAP:
        assert forward[name] == pytest.approx(backward[name], abs=1e-12)


def test_inverted_map_returns_the_held_value():
    params = [MAP[name] for name in blocks.NAMES[:6]]
    for volt, sign in ((0.5884, 1), (-0.5884, -1), (0.117, 1), (-0.333, -1), (0.02, -1)):
        residue = blocks.stage(params, volt, sign)
        assert blocks.invert_stage(MAP, residue, sign) == pytest.approx(volt, abs=1e-12)


# SAMPLING SWITCH
def sampled(volt, slope, delay=4.7e-9):
    error = sum(SWITCH[name] * volt ** power for power, name in enumerate(blocks.NAMES[10:14]))
    return volt + error - delay * slope


@pytest.mark.parametrize("order", [1, -1])
def test_switch_fit_with_unequal_inputs_in_both_orders(order):
    # Levels that are not symmetric about zero, and slopes of both signs, listed forwards and backwards.
    volts = [0.583, -0.412, 0.091, -0.598, 0.307, -0.144, 0.466, -0.271, 0.012]
    slopes = [2.1e5, -3.3e5, 5.0e5, 0.4e5, -4.6e5, 5.1e5, -2.9e5, 4.4e5, -5.5e5]
    volts, slopes = volts[::order], slopes[::order]
    fitted = blocks.fit_switch(volts, [sampled(volt, slope) for volt, slope in zip(volts, slopes)], slopes)
    for name, value in SWITCH.items():
        assert fitted[name] == pytest.approx(value, abs=1e-10), name
    assert fitted["delay_s"] == pytest.approx(4.7e-9, rel=1e-6)


def test_switch_through_the_map_of_the_plan():
    plan, _, _ = blocks.core_plan()
    rows = synthetic_rows(plan, held=lambda volt: sampled(volt, 0.0, delay=0.0))
    held = [blocks.invert_stage(MAP, residues[1], conversion["decisions"][0])
            for conversion, (_, residues) in zip(plan, rows)]
    fitted = blocks.fit_switch([volt for volt, _ in rows], held, [conversion["slope"] for conversion in plan])
    for name, value in SWITCH.items():
        assert fitted[name] == pytest.approx(value, abs=1e-9), name


# LOG PARSING
def test_missing_residue_line_fails():
    plan, _, _ = blocks.core_plan()
    rows = synthetic_rows(plan)
    text = core_log(plan, rows, skip=f"residue 3 2 {rows[3][1][2]!r}")
    with pytest.raises(blocks.BlockError, match="no 'residue 3 2' line"):
        blocks.read_core(text, plan, "core.log")


@pytest.mark.parametrize("line", ["residue 2 1 ", "residue 2 1 nan", "residue 2 1 0.25 V", "residue 2 1 r_2_1"])
def test_garbled_residue_line_fails(line):
    plan, _, _ = blocks.core_plan()
    text = core_log(plan, synthetic_rows(plan), replace=("residue 2 1 ", line))
    with pytest.raises(blocks.BlockError):
        blocks.read_core(text, plan, "core.log")


def test_repeated_line_fails():
    plan, _, _ = blocks.core_plan()
    text = core_log(plan, synthetic_rows(plan)) + "residue 0 1 0.1\n"
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_core(text, plan, "core.log")


def test_sample_at_another_level_fails():
    plan, _, _ = blocks.core_plan()
    text = core_log(plan, synthetic_rows(plan), replace=("sample 4 ", "sample 4 0.25"))
    with pytest.raises(blocks.BlockError, match="sample 4"):
        blocks.read_core(text, plan, "core.log")


def test_residue_out_of_range_fails():
    plan, _, _ = blocks.core_plan()
    text = core_log(plan, synthetic_rows(plan), replace=("residue 5 3 ", "residue 5 3 1.2"))
    with pytest.raises(blocks.BlockError, match="decisions chosen ahead"):
        blocks.read_core(text, plan, "core.log")


def test_noise_and_comparator_lines():
    text = "\n".join(["ota_noise t 1.2e-4", "ota_noise h 1.1e-4", "ota_noise p 1.4e-4", "sampled_noise h 9e-5",
                      "sampled_noise p 8e-5",
                      "capacitance cs_p 1.18e-12", "capacitance cf_p 1.48e-12", "capacitance ch_p 2.36e-12",
                      "capacitance cs_n 1.18e-12", "capacitance cf_n 1.48e-12", "capacitance ch_n 2.36e-12",
                      "comparator threshold -1.0e-5", "comparator gm_integral 8.1e-14", "comparator window 1.4e-10"])
    noise, caps = blocks.read_noise(text, "noise.log")
    assert noise == {"t": 1.2e-4, "h": 1.1e-4, "p": 1.4e-4, "h_sampled": 9e-5, "p_sampled": 8e-5}
    assert caps["ch_n"] == 2.36e-12
    assert blocks.read_comparator(text, "comparator.log") == (-1.0e-5, 8.1e-14, 1.4e-10)
    with pytest.raises(blocks.BlockError, match="ota_noise p"):
        blocks.read_noise(text.replace("ota_noise p 1.4e-4", ""), "noise.log")
    with pytest.raises(blocks.BlockError, match="comparator gm_integral"):
        blocks.read_comparator(text.replace("comparator gm_integral 8.1e-14", "comparator gm_integral"),
                               "comparator.log")
    with pytest.raises(blocks.BlockError, match="comparator threshold"):
        blocks.read_comparator(text.replace("comparator threshold -1.0e-5\n", ""), "comparator.log")


def test_input_pair_found_in_either_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn outp outn\nX1 a inp b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                       ".subckt comparator inp inn clk q qb vdda vss\n"
                       "X11 dn inn tail vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58\n+ as=2.32 ps=16.58 w=8 l=0.5\n"
                       "X4 vdda clk dn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                       "X32 dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5\n.ends\n")
    assert blocks.input_devices(str(netlist)) == (["x32.msky130_fd_pr__nfet_01v8"], ["x11.msky130_fd_pr__nfet_01v8"])


# UNDETERMINED FITS
def test_map_without_a_change_of_decision_fails():
    params = [MAP[name] for name in blocks.NAMES[:6]]
    points = [(r, 1, blocks.stage(params, r, 1)) for r in [0.05 * index for index in range(1, 14)]]
    with pytest.raises(blocks.BlockError, match="never change"):
        blocks.fit_stage(points)


def test_map_with_too_few_points_fails():
    plan, _, _ = blocks.core_plan()
    points = blocks.map_points(plan, synthetic_rows(plan))[:blocks.MIN_MAP_POINTS - 1]
    with pytest.raises(blocks.BlockError, match="do not determine"):
        blocks.fit_stage(points)


def test_map_on_two_levels_fails():
    params = [MAP[name] for name in blocks.NAMES[:6]]
    points = [(r, sign, blocks.stage(params, r, sign)) for r, sign in [(0.3, 1), (-0.3, -1)] * 8]
    with pytest.raises(blocks.BlockError, match="do not determine"):
        blocks.fit_stage(points)


def test_map_with_beta_out_of_range_fails():
    points = []
    for index in range(16):
        r = -0.6 + 0.08 * index
        sign = 1 if r >= 0 else -1
        points.append((r, sign, 2.05 * r - sign * 0.52))
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.fit_stage(points)


def test_switch_on_too_few_levels_fails():
    volts = [0.3, -0.3] * 4
    slopes = [1e5, -1e5, -1e5, 1e5] * 2
    with pytest.raises(blocks.BlockError, match="do not span"):
        blocks.fit_switch(volts, [sampled(volt, slope) for volt, slope in zip(volts, slopes)], slopes)


# NOISE BUDGET AND PARAMETER FILE
def test_noise_terms_at_the_plan_budget():
    caps = {"cs_p": 1.18e-12, "cf_p": 1.48e-12, "ch_p": 2.36e-12, "cs_n": 1.18e-12, "cf_n": 1.48e-12,
            "ch_n": 2.36e-12}
    # Switches alone: the readings across the capacitors are their kT/C, so no OTA share is left.
    kt = 1.380649e-23 * 358.15
    alone = {"t": 0.0, "h": 0.0, "p": 0.0, "h_sampled": math.sqrt(2 * kt / 2.66e-12),
             "p_sampled": math.sqrt(2 * kt / 2.36e-12)}
    sample, step, terms = blocks.noise_terms(caps, alone, 1.8, 85.0)
    # Input kT/C on 2.66 pF per side at 85 C.
    assert sample == pytest.approx(61e-6, rel=0.02)
    assert terms["ota_h"][0] == pytest.approx(0.0, abs=1e-7) and terms["ota_p"][0] == pytest.approx(0.0, abs=1e-7)
    assert step == pytest.approx(math.hypot(terms["hold_ktc"][0], terms["resample_ktc"][0]), rel=1e-3)
    assert terms["step_input"][0] == pytest.approx(step / math.sqrt(1.8 ** 2 - 1))
    assert terms["input_total"][0] == pytest.approx(math.hypot(sample, step / math.sqrt(1.8 ** 2 - 1)))


def test_noise_terms_weigh_h_by_beta():
    caps = {name: value for name, value in zip(blocks.CAPACITORS, [1.18e-12, 1.48e-12, 2.36e-12] * 2)}
    readings = {"t": 0.0, "h": 0.0, "p": 0.0, "h_sampled": 150e-6, "p_sampled": 90e-6}
    _, step, terms = blocks.noise_terms(caps, readings, 1.8, 27.0)
    assert step == pytest.approx(math.hypot(90e-6, 1.8 * 150e-6))
    _, swapped, _ = blocks.noise_terms(caps, dict(readings, h_sampled=90e-6, p_sampled=150e-6), 1.8, 27.0)
    assert swapped < step


def test_noise_under_the_switch_ktc_fails():
    caps = {name: value for name, value in zip(blocks.CAPACITORS, [1.18e-12, 1.48e-12, 2.36e-12] * 2)}
    with pytest.raises(blocks.BlockError, match="under its switch"):
        blocks.noise_terms(caps, {"t": 0.0, "h": 0.0, "p": 0.0, "h_sampled": 10e-6, "p_sampled": 90e-6}, 1.8, 27.0)


def test_comparator_noise_formula():
    # 4 k T gamma / (gm T) with gm 0.8 mS over 100 ps at 27 C.
    assert blocks.comparator_noise(0.8e-3 * 100e-12, 27.0) == pytest.approx(
        math.sqrt(4 * 1.380649e-23 * 300.15 / 8e-14))


def test_parameter_file(tmp_path):
    params = dict(MAP, **SWITCH, sample_noise_v=6e-5, step_noise_v=9e-5, cmp_threshold_v=2e-3, cmp_noise_v=5e-4,
                  memory_v=2.9e-3)
    path = tmp_path / "model.params"
    blocks.write_parameters(str(path), params)
    written = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [name for name, _ in written] == blocks.NAMES
    assert {name: float(value) for name, value in written} == params
    del params["cmp_noise_v"]
    with pytest.raises(ValueError, match="cmp_noise_v"):
        blocks.write_parameters(str(path), params)


# SIGNIFICANCE OF THE CURVATURE
def noisy_points(curvature, seed=7):
    """Points of a linear map with memory, plus curvature, and 0.2 mV of seeded scatter."""
    generator = random.Random(seed)
    params = [1.789, 0.5145, 2e-5, 0.0, curvature, 0.0]
    plan, _, _ = blocks.core_plan()
    points, before = [], []
    for conversion in plan:
        residue, decisions = conversion["volt"], conversion["decisions"]
        residue = blocks.stage(params, residue, decisions[0])
        for step in range(1, len(decisions)):
            following = (blocks.stage(params, residue, decisions[step]) + 2.8e-3 * decisions[step - 1]
                         + generator.gauss(0.0, 2e-4))
            points.append((residue, decisions[step], following))
            before.append(decisions[step - 1])
            residue = following
    return points, before


def test_curvature_within_the_scatter_is_dropped():
    fitted = blocks.fit_stage(*noisy_points(0.0))
    assert fitted["delta3_per_v2"] == 0.0 and fitted["settle3_per_v2"] == 0.0
    assert set(fitted["dropped"]) == {"delta2_per_v", "delta3_per_v2", "settle3_per_v2"}
    assert fitted["beta"] == pytest.approx(1.789, abs=2e-3)
    assert fitted["memory_v"] == pytest.approx(2.8e-3, abs=2e-4)


def test_curvature_well_above_the_scatter_is_kept():
    fitted = blocks.fit_stage(*noisy_points(0.05))
    assert "delta3_per_v2" not in fitted["dropped"]
    assert fitted["delta3_per_v2"] == pytest.approx(0.05, rel=0.2)
