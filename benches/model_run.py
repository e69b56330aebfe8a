import math
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "wimbex_seq.sv"), os.path.join(ROOT, "rtl", "wimbex_model.sv"),
           os.path.join(ROOT, "benches", "model_top.sv")]
NAMES = ["beta", "ref_v", "const_v", "delta2_per_v", "delta3_per_v2", "settle3_per_v2", "sample_noise_v",
         "step_noise_v", "cmp_threshold_v", "cmp_noise_v", "sw_offset_v", "sw_gain", "sw_k2_per_v", "sw_k3_per_v2",
         "memory_v"]


def write_model_parameters(path, params):
    """The model's parameter file: every name once, as repr so the value is read back exactly."""
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"model parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        for name in NAMES:
            value = float(params[name])
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} is {value}")
            handle.write(f"{name} {value!r}\n")


def read_model_parameters(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2 or words[0] not in NAMES or words[0] in params:
                raise ValueError(f"{path}:{number}: {line.strip()!r} is not a new 'name value' pair of the model")
            params[words[0]] = float(words[1])
            if not math.isfinite(params[words[0]]):
                raise ValueError(f"{path}:{number}: {words[0]} is not finite")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"{path}: model parameters missing: {' '.join(missing)}")
    return params


def write_inputs(path, conversions):
    with open(path, "w") as handle:
        for volt, cal, force_val in conversions:
            if cal not in (0, 1) or force_val not in (0, 1) or not math.isfinite(volt):
                raise ValueError(f"conversion ({volt}, {cal}, {force_val}) is not (volt, 0 or 1, 0 or 1)")
            handle.write(f"{float(volt)!r} {int(cal)} {int(force_val)}\n")


def compile_model(folder):
    image = os.path.join(folder, "model_top.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", image] + SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return image


def run_model(folder, params, conversions, seed=1, noise=True, parameter_file=None):
    """Records (15 characters, b1 first) of the model converting (v_in, cal, force_val) one after another.
    parameter_file, if given, is used as it stands instead of writing params."""
    folder = os.path.abspath(folder)
    conversions = list(conversions)
    if not conversions:
        raise ValueError("run_model needs at least one conversion")
    os.makedirs(folder, exist_ok=True)
    if parameter_file is None:
        parameter_file = os.path.join(folder, "model.params")
        write_model_parameters(parameter_file, params)
    inputs = os.path.join(folder, "model.inputs")
    records = os.path.join(folder, "model.records")
    write_inputs(inputs, conversions)
    if os.path.exists(records):
        os.remove(records)

    image = compile_model(folder)
    command = ["vvp", "-n", image, f"+params={parameter_file}", f"+noise={int(bool(noise))}", f"+seed={int(seed)}",
               f"+inputs={inputs}", f"+records={records}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    # vvp can exit 0 after an error message, so the log is read too.
    finished = f"model_top: {len(conversions)} records" in log
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log or not finished:
        raise RuntimeError(f"model run failed in {folder}:\n{log[-2000:]}")

    with open(records) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != len(conversions):
        raise RuntimeError(f"model run in {folder} gave {len(lines)} records for {len(conversions)} conversions")
    for index, line in enumerate(lines):
        if len(line) != 15 or set(line) - {"0", "1"}:
            raise RuntimeError(f"model record {index} is {line!r}")
    return lines
