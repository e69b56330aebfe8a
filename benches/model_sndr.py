#!/usr/bin/env python3
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "host"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from wimbex_host import FULL_SCALE_V, DecodeError, code, estimate_beta, fit_gain, offset, reconstruct  # noqa: E402
from wimbex_host.spectrum import coherent_cycles, largest_spur, sine_inputs, sndr_db  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model_run import NAMES, run_model  # noqa: E402
from adc_dc import DC_INPUTS_V  # noqa: E402

PAIRS = 16
LENGTH = 4096
SAMPLE_RATE_HZ = 100e3
CYCLES = coherent_cycles(LENGTH, 0.1)
LEVEL_DBFS = -1.0
SEED = 1


# CONVERSIONS
def calibration():
    """Estimation pairs (b1 forced to 0, then 1, on the shorted input) and the eight DC points."""
    pairs = [(0.0, 1, force) for _ in range(PAIRS) for force in (0, 1)]
    return pairs + [(volt, 0, 0) for volt in DC_INPUTS_V]


def sine_volts(level_dbfs, length=LENGTH, cycles=CYCLES):
    amplitude = FULL_SCALE_V / 2 * 10 ** (level_dbfs / 20)
    return [float(volt) for volt in sine_inputs(length, cycles, amplitude)]


# DECODING
# As in the DC row: beta from the averaged estimation pairs, the offset from the same pairs at that beta, and
# the gain fitted on the eight DC points.
def decode_calibration(records):
    lows, highs = records[0:2 * PAIRS:2], records[1:2 * PAIRS:2]
    beta = estimate_beta(lows, highs)
    zero = sum(offset(low, high, beta) for low, high in zip(lows, highs)) / PAIRS
    xs = [reconstruct(record, beta) - zero for record in records[2 * PAIRS:2 * PAIRS + len(DC_INPUTS_V)]]
    gain, error, fit_error = fit_gain(xs, DC_INPUTS_V)
    return {"beta": beta, "offset": zero, "gain": gain, "dc_error_lsb": error, "dc_fit_error_lsb": fit_error}


def convert(folder, params, volts, seed=SEED, noise=True, parameter_file=None):
    """Calibrates and converts volts in one model run; returns (calibration figures, output codes)."""
    head = calibration()
    records = run_model(folder, params, head + [(volt, 0, 0) for volt in volts], seed=seed, noise=noise,
                        parameter_file=parameter_file)
    found = decode_calibration(records[:len(head)])
    xs = [reconstruct(record, found["beta"]) - found["offset"] for record in records[len(head):]]
    codes = [code(x, found["gain"]) for x in xs]
    return found, codes


def measure(folder, params, seed=SEED, parameter_file=None):
    started = time.monotonic()
    found, codes = convert(folder, params, sine_volts(LEVEL_DBFS), seed=seed, parameter_file=parameter_file)
    found["model_s"] = time.monotonic() - started
    found["sndr_db"] = sndr_db(codes, CYCLES)
    found["spur_bin"], found["spur_dbc"] = largest_spur(codes, CYCLES)
    found["codes"] = codes
    return found


def describe(params):
    lines = [f"# parameter {name} {params[name]:.6g}" for name in NAMES]
    for name, (rms, where) in params["terms"].items():
        lines.append(f"# noise term {name} {rms * 1e6:.1f} uV rms, {where}")
    for name, value in params["checks"].items():
        if isinstance(value, dict):
            value = " ".join(f"{key} {item:.4g}" for key, item in value.items())
        if isinstance(value, float):
            value = f"{value:.6g}"
        lines.append(f"# block check {name} {value}")
    lines.append(f"# block runs {params['cpu_s']:.1f} s of CPU")
    return lines


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    try:
        params = block_parameters(os.path.join(folder, "blocks"), header, netlist)
        found = measure(os.path.join(folder, "model"), params)
    except (DecodeError, ValueError, RuntimeError) as failure:
        print(f"model_sndr: {failure}", file=sys.stderr)
        return 1

    print("\n".join(describe(params)))
    print(f"# beta {found['beta']:.5f} offset {found['offset'] * found['gain']:.3f} LSB "
          f"gain {found['gain']:.2f} LSB per unit x")
    print(f"# dc error {found['dc_error_lsb']:.3f} LSB, unrounded {found['dc_fit_error_lsb']:.3f} LSB")
    print(f"# signal bin {CYCLES} of {LENGTH} ({CYCLES * SAMPLE_RATE_HZ / LENGTH:.1f} Hz) at {LEVEL_DBFS:g} dBFS, "
          f"seed {SEED}, codes {min(found['codes'])} to {max(found['codes'])}")
    print(f"# largest spur bin {found['spur_bin']} at {found['spur_dbc']:.1f} dB below the signal")
    print(f"# model run {found['model_s']:.1f} s for {LENGTH + 2 * PAIRS + len(DC_INPUTS_V)} conversions")
    print(f"sndr_db = {found['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
