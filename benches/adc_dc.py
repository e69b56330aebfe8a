#!/usr/bin/env python3
"""Whole-macro conversions at one corner: estimation, eight DC inputs and two wake-up runs."""
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "host"))

from wimbex_host import DecodeError, LSB_V, code, estimate_beta, fit_gain, offset, reconstruct  # noqa: E402

DC_INPUTS_V = [-0.57, -0.41, -0.25, -0.09, 0.07, 0.23, 0.39, 0.55]
WAKE_INPUTS_V = [-0.57, 0.55]
PERIOD_NS = 625.0
FIRST_EDGE_NS = 100.0
# en rises 40 ns before a clock edge, so the wake-up runs open cycle 0 5.04 us after en (5 us is eight periods).
EN_RISE_NS = FIRST_EDGE_NS - 40.0
SETTLED_START_NS = 6000.0
WAKE_START_NS = 5000.0
VCM = 0.9


# RUNS
def runs():
    table = [("est0", 0.0, 1, 0, SETTLED_START_NS), ("est1", 0.0, 1, 1, SETTLED_START_NS)]
    table += [(f"dc{index}", volt, 0, 0, SETTLED_START_NS) for index, volt in enumerate(DC_INPUTS_V)]
    table += [(f"wake{index}", volt, 0, 0, WAKE_START_NS) for index, volt in enumerate(WAKE_INPUTS_V)]
    return table


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def schedule(delay_ns):
    """Clock edge that samples start, so that cycle 0 opens about delay_ns after en rises."""
    opening = next(index for index in range(1000) if edge(index) >= EN_RISE_NS + delay_ns)
    sample = opening - 1
    return sample, opening, opening + 16


# DECK
def deck(name, volt, cal, force_val, delay_ns, vdd, vddd, header, netlist, vvp):
    sample, opening, publish = schedule(delay_ns)
    start_on = edge(sample) - 200.0
    stop = edge(publish) + 150.0
    return f"""* wimbex adc_dc {name}
.include {header}
.include {netlist}
.include {ROOT}/cells/mdac_core.spice
.include {ROOT}/cells/wimbex.spice

.param vin={volt} cal={cal} force={force_val} t_en={EN_RISE_NS}n t_start={start_on}n
.include {ROOT}/benches/fixture.spice
* Switched-capacitor charge on floating nodes needs a tighter relative tolerance than the default 1e-3.
.option klu reltol=1e-4

* CLOCK
Vclk clk_src 0 pulse(0 {vddd} {FIRST_EDGE_NS - 0.5}n 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)

{sequencer(vvp)}

.control
set num_threads=1
* A 5 ns step let Newton settle the decision latch in its other state between two points; 1 ns holds it.
save i(Vdda) i(Vddd) v(valid) {" ".join(f"v(b{index})" for index in range(15))}
tran 1n {stop}n
meas tran ia avg i(Vdda) from={edge(opening)}n to={edge(publish)}n
meas tran id avg i(Vddd) from={edge(opening)}n to={edge(publish)}n
meas tran valid find v(valid) at={stop - 20}n
{os.linesep.join(f'meas tran bit{index} find v(b{index}) at={stop - 20}n' for index in range(15))}
echo "record $&bit14 $&bit13 $&bit12 $&bit11 $&bit10 $&bit9 $&bit8 $&bit7 $&bit6 $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0"
echo "supply $&ia $&id $&valid"
.endc
.end
"""


def sequencer(vvp):
    return f"""* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.1n"""


# RUN AND READ
def simulate(job):
    name, folder, text = job
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    record = supply = None
    for line in result.stdout.splitlines():
        if line.startswith("record "):
            record = line.split()[1:]
        elif line.startswith("supply "):
            supply = line.split()[1:]
    if result.returncode != 0 or record is None or supply is None or len(record) != 15:
        raise RuntimeError(f"{name}: simulation failed, see {folder}/{name}.log")
    bits = []
    threshold = 0.5 * float(os.environ.get("SIGNOFF_VDDD", "1.8"))
    for value in record + [supply[2]]:
        level = float(value)
        if abs(level - threshold) < 0.3 * threshold:
            raise RuntimeError(f"{name}: output level {level} V is neither 0 nor 1")
        bits.append(int(level > threshold))
    if not bits[15]:
        raise RuntimeError(f"{name}: valid was not high when the bits were read")
    record = "".join(str(bit) for bit in bits[:15])
    return name, record, -float(supply[0]), -float(supply[1])


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    jobs = int(os.environ.get("WIMBEX_JOBS", "4"))
    vvp = build_sequencer(folder)

    work = [(name, os.path.join(folder, name), deck(name, volt, cal, force_val, delay, vdd, vddd, header, netlist, vvp))
            for name, volt, cal, force_val, delay in runs()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = {name: rest for name, *rest in pool.map(simulate, work)}

    try:
        beta = estimate_beta(results["est0"][0], results["est1"][0])
        zero = offset(results["est0"][0], results["est1"][0], beta)
    except DecodeError as failure:
        print(f"adc_dc: {failure}", file=sys.stderr)
        return 1
    xs = [reconstruct(results[f"dc{index}"][0], beta) - zero for index in range(len(DC_INPUTS_V))]
    gain, error, _ = fit_gain(xs, DC_INPUTS_V)
    wake = [abs(code(reconstruct(results[f"wake{index}"][0], beta) - zero, gain) - 512 - volt / LSB_V)
            for index, volt in enumerate(WAKE_INPUTS_V)]
    power = [vdd * results[f"dc{index}"][1] + vddd * results[f"dc{index}"][2] for index in range(len(DC_INPUTS_V))]

    for index, volt in enumerate(DC_INPUTS_V):
        print(f"# dc {volt:+.2f} V record {results[f'dc{index}'][0]} code {code(xs[index], gain)} "
              f"ideal {512 + volt / LSB_V:.1f}")
    for index, volt in enumerate(WAKE_INPUTS_V):
        print(f"# wake {volt:+.2f} V record {results[f'wake{index}'][0]}")
    print(f"# estimation records {results['est0'][0]} {results['est1'][0]} gain {gain:.2f} LSB per unit x")
    print(f"beta = {beta:.5f}")
    print(f"error_lsb = {error:.4f}")
    print(f"wake_error_lsb = {max(wake):.4f}")
    print(f"power_mw = {1e3 * sum(power) / len(power):.5f}")
    return 0


def build_sequencer(folder):
    image = os.path.join(folder, "wimbex_seq_cosim.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "wimbex_seq_cosim", "-o", image, os.path.join(ROOT, "rtl", "wimbex_seq.sv")],
                   check=True)
    return image


if __name__ == "__main__":
    sys.exit(main())
