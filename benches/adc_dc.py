#!/usr/bin/env python3
"""Whole-macro conversions at one corner: estimation pair, eight DC inputs and two wake-up conversions."""
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "host"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from wimbex_host import DecodeError, LSB_V, code, estimate_beta, fit_gain, offset, reconstruct  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model_run import run_model  # noqa: E402

DC_INPUTS_V = [-0.57, -0.41, -0.25, -0.09, 0.07, 0.23, 0.39, 0.55]
WAKE_INPUTS_V = [-0.57, 0.55]
PERIOD_NS = 625.0
CYCLES = 16
FIRST_EDGE_NS = 100.0
# en rises 40 ns before a clock edge, so the wake-up conversion opens cycle 0 5.04 us after en (eight periods).
EN_RISE_NS = FIRST_EDGE_NS - 40.0
WAKE_DELAY_NS = 5000.0
# The reference pins (50 ohm, 100 nF) recover with a 5 us time constant, so the conversions that set beta, the
# offset and the gain open six time constants after en.
SETTLED_DELAY_NS = 30000.0
STEP_NS = 4.0
# --step NS runs the same transients at another step cap, outside sign-off, to show that the records hold.
if "--step" in sys.argv[1:]:
    STEP_NS = float(sys.argv[sys.argv.index("--step") + 1])
# Between the wake-up conversion (or the end of pre) and the settled conversions only the reference pins move, so
# the clock stops low there and the macro idles with its switches still. It runs again a few periods before the
# cycle that takes start.
PRE_PERIODS = 8
IDLE_PERIODS = 4
# After an rst_n release pre runs again and falls on the fifth edge, and the CMFB then refreshes for six periods
# before the edge that takes start.
RELEASE_PERIODS = 12

# TRANSIENTS
# Each transient wakes the macro once. Its wake-up conversion, if any, opens 5.04 us after en, and the settled
# conversions follow back to back at 100 kS/s from 30.04 us. Conversion entries are (name, input, cal, force_val).
# With --hold-reset, train2 holds rst_n low with en high through the idle, so its first settled conversion is the
# one started on the first edge that can take start after the release.
HOLD_RESET = "--hold-reset" in sys.argv[1:]
TRANSIENTS = [
    ("train0", ("wake0", WAKE_INPUTS_V[0], 0, 0),
     [("est0", 0.0, 1, 0), ("est1", 0.0, 1, 1), ("dc0", DC_INPUTS_V[0], 0, 0)], False),
    ("train1", ("wake1", WAKE_INPUTS_V[1], 0, 0),
     [(f"dc{index}", DC_INPUTS_V[index], 0, 0) for index in (1, 2, 3)], False),
    ("train2", None,
     [(f"dc{index}", DC_INPUTS_V[index], 0, 0) for index in (4, 5, 6, 7)], HOLD_RESET),
]

# With --range-ends one transient converts the estimation pair, the two ends of the full scale and two points at
# half scale that hold the gain fit, outside sign-off, to show that an offset part still converts the whole 1.2 V
# peak-to-peak range.
RANGE_ENDS = "--range-ends" in sys.argv[1:]
END_INPUTS_V = [-0.6, -0.3, 0.3, 0.6]
RANGE_TRANSIENTS = [
    ("range", None,
     [("est0", 0.0, 1, 0), ("est1", 0.0, 1, 1)] + [(f"end{index}", volt, 0, 0) for index, volt in enumerate(END_INPUTS_V)],
     False),
]


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def opening_edge(delay_ns):
    """Index of the first rising edge at least delay_ns after en rises."""
    return next(index for index in range(100000) if edge(index) >= EN_RISE_NS + delay_ns)


def schedule(wake, settled):
    """(conversion, opening edge index) for every conversion of one transient."""
    plan = [(wake, opening_edge(WAKE_DELAY_NS))] if wake else []
    first = opening_edge(SETTLED_DELAY_NS)
    plan += [(conversion, first + CYCLES * index) for index, conversion in enumerate(settled)]
    return plan


# SOURCES
def pwl(points):
    return " ".join(f"{time:.1f}n {value:.6g}" for time, value in points)


def steps(initial, changes):
    """PWL points of a level that starts at initial and moves with a 1 ns edge at each (time, value)."""
    points, level = [(0.0, initial)], initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + 1.0, value)]
            level = value
    return points


def idle(plan, held=False):
    """Last rising edge before the clock stops, and the first one after it runs again."""
    wake = [opening for (label, _, _, _), opening in plan if label.startswith("wake")]
    settled = [opening for (label, _, _, _), opening in plan if not label.startswith("wake")]
    first_stop = wake[0] + CYCLES + 1 if wake else PRE_PERIODS
    return first_stop, settled[0] - 1 - (RELEASE_PERIODS if held else IDLE_PERIODS)


def clock(plan, held, vddd):
    """Rising-edge indices at which the clock runs: through pre or the wake-up conversion, and from a few periods
    before the settled conversions to the end."""
    first_stop, resume = idle(plan, held)
    last = plan[-1][1] + CYCLES + 1
    running = list(range(0, first_stop + 1)) + list(range(max(resume, first_stop + 1), last + 1))
    points = [(0.0, 0)]
    for index in running:
        rise = edge(index)
        fall = rise + PERIOD_NS / 2
        points += [(rise - 0.5, 0), (rise + 0.5, vddd), (fall - 0.5, vddd), (fall + 0.5, 0)]
    return points


def reset(plan, held, vddd):
    """rst_n PWL points: released at 50 ns, and if held, low again from the clock stop to the half period after
    the second edge of the restart, RELEASE_PERIODS before the edge that takes start."""
    points = [(0.0, 0), (50.0, 0), (51.0, vddd)]
    if held:
        first_stop, resume = idle(plan, held)
        fall = edge(first_stop) + PERIOD_NS
        rise = edge(resume + 1) + PERIOD_NS / 2
        points += [(fall, vddd), (fall + 1.0, 0), (rise, 0), (rise + 1.0, vddd)]
    return points


def sources(plan, held, vddd):
    # The input and the estimation controls move in the cycle before the edge that takes start, while the
    # bottom plates are off the input, and hold until the next conversion takes over.
    conversions = [conversion for conversion, _ in plan]
    moves = [edge(opening - 1) - 300.0 for _, opening in plan]
    first = conversions[0]
    inp = steps(0.9 + first[1] / 2, [(time, 0.9 + volt / 2) for time, (_, volt, _, _) in zip(moves, conversions)])
    inn = steps(0.9 - first[1] / 2, [(time, 0.9 - volt / 2) for time, (_, volt, _, _) in zip(moves, conversions)])
    cal = steps(0, [(time, cal * vddd) for time, (_, _, cal, _) in zip(moves, conversions)])
    force = steps(0, [(time, force * vddd) for time, (_, _, _, force) in zip(moves, conversions)])
    start = [(0.0, 0)]
    for _, opening in plan:
        sample = edge(opening - 1)
        start += [(sample - 200.0, 0), (sample - 199.0, vddd), (sample + 200.0, vddd), (sample + 201.0, 0)]
    return f"""* EN AND RST_N
Ven en_src 0 pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 1}n {vddd})
Ren en_src en 50
Vrst rst_src 0 pwl({pwl(reset(plan, held, vddd))})
Rrst rst_src rst_n 50

* INPUT THROUGH 1 KOHM PER SIDE
Vinp_src inp_src 0 pwl({pwl(inp)})
Rinp inp_src inp 1k
Vinn_src inn_src 0 pwl({pwl(inn)})
Rinn inn_src inn 1k

* START, CAL AND FORCE_VAL
Vstart start_src 0 pwl({pwl(start)})
Rstart start_src start 50
Vcal cal_src 0 pwl({pwl(cal)})
Rcal cal_src cal 50
Vfv fv_src 0 pwl({pwl(force)})
Rfv fv_src force_val 50"""


# DECK
def deck(name, plan, held, vddd, header, netlist, vvp):
    stop = edge(plan[-1][1] + CYCLES) + PERIOD_NS
    measures = []
    for (label, _, _, _), opening in plan:
        publish = opening + CYCLES
        read = edge(publish) + PERIOD_NS / 2
        measures += [f"meas tran ia_{label} avg i(Vdda) from={edge(opening)}n to={edge(publish)}n",
                     f"meas tran id_{label} avg i(Vddd) from={edge(opening)}n to={edge(publish)}n",
                     f"meas tran valid_{label} find v(valid) at={read}n"]
        measures += [f"meas tran bit{index}_{label} find v(b{index}) at={read}n" for index in range(15)]
        measures += [f'echo "record {label} ' + " ".join(f"$&bit{index}_{label}" for index in reversed(range(15))) + '"',
                     f'echo "supply {label} $&ia_{label} $&id_{label} $&valid_{label}"']
    return f"""* wimbex adc_dc {name}
.include {header}
.include {netlist}
.include {ROOT}/cells/mdac_core.spice
.include {ROOT}/cells/wimbex.spice

.include {ROOT}/benches/fixture.spice
* Switched-capacitor charge on floating nodes needs a tighter relative tolerance than the default 1e-3.
.option klu reltol=1e-4

* CLOCK
Vclk clk_src 0 pwl({pwl(clock(plan, held, vddd))})

{sources(plan, held, vddd)}

{sequencer(vvp)}

.control
set num_threads=1
save i(Vdda) i(Vddd) v(valid) {" ".join(f"v(b{index})" for index in range(15))}
tran {STEP_NS}n {stop}n
{os.linesep.join(measures)}
.endc
.end
"""


def sequencer(vvp):
    return f"""* SEQUENCER
Aseq [d_dec d_force_val d_cal d_start d_en d_rst_n d_clk]
+ [d_valid d_b14 d_b13 d_b12 d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_pre d_fval d_force d_e2_rst d_e2_amp d_e2_trk d_e1_rst d_e1_hld d_e1_thd d_e1_cal d_e1_smp] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.1n"""


# DECODING
# The model converts the estimation pair and the eight DC inputs with its noise off, and both sides are decoded
# alike: beta and the offset from their own pair, the gain fitted on their own eight DC points.
MODEL_LABELS = ["est0", "est1"] + [f"dc{index}" for index in range(len(DC_INPUTS_V))]
MODEL_CONVERSIONS = [(0.0, 1, 0), (0.0, 1, 1)] + [(volt, 0, 0) for volt in DC_INPUTS_V]


def decode(records):
    """beta, offset and the eight DC reconstructions of one converter, with the gain fit (gain, worst code error,
    worst unrounded error)."""
    beta = estimate_beta(records["est0"], records["est1"])
    zero = offset(records["est0"], records["est1"], beta)
    xs = [reconstruct(records[f"dc{index}"], beta) - zero for index in range(len(DC_INPUTS_V))]
    return beta, zero, xs, fit_gain(xs, DC_INPUTS_V)


# RUN AND READ
def level(value, threshold, label):
    volt = float(value)
    if abs(volt - threshold) < 0.3 * threshold:
        raise RuntimeError(f"{label}: output level {volt} V is neither 0 nor 1")
    return int(volt > threshold)


def read_log(name, text, labels, vddd):
    """{label: (record, vdda current, vddd current)} from the echo lines of one transient."""
    records, supplies = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 17 and words[0] == "record":
            records[words[1]] = words[2:]
        elif len(words) == 5 and words[0] == "supply":
            supplies[words[1]] = words[2:]
    results = {}
    for label in labels:
        if label not in records or label not in supplies:
            raise RuntimeError(f"{name}: no record of conversion {label} in the log")
        threshold = 0.5 * vddd
        if not level(supplies[label][2], threshold, label):
            raise RuntimeError(f"{name}: valid was not high when the bits of {label} were read")
        record = "".join(str(level(value, threshold, label)) for value in records[label])
        results[label] = (record, -float(supplies[label][0]), -float(supplies[label][1]))
    return results


def simulate(job):
    name, folder, text, labels, vddd = job
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: simulation failed, see {folder}/{name}.log")
    return read_log(name, result.stdout, labels, vddd)


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    jobs = int(os.environ.get("WIMBEX_JOBS", str(len(TRANSIENTS))))
    vvp = build_sequencer(folder)

    if RANGE_ENDS:
        return range_ends(folder, header, netlist, vddd, vvp)

    work = []
    for name, wake, settled, held in TRANSIENTS:
        plan = schedule(wake, settled)
        labels = [conversion[0] for conversion, _ in plan]
        text = deck(name, plan, held, vddd, header, netlist, vvp)
        work.append((name, os.path.join(folder, name), text, labels, vddd))
    # The model's block runs go one at a time beside the three transients, which set the bench's time.
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs + 1) as pool:
        blocks = pool.submit(block_parameters, os.path.join(folder, "blocks"), header, netlist, 1)
        for found in pool.map(simulate, work):
            results.update(found)
        params = blocks.result()

    try:
        beta, zero, xs, (gain, error, fit_error) = decode({label: record for label, (record, _, _) in results.items()})
        model_records = run_model(os.path.join(folder, "model"), params, MODEL_CONVERSIONS, noise=False)
        model_beta, _, model_xs, (model_gain, _, _) = decode(dict(zip(MODEL_LABELS, model_records)))
    except DecodeError as failure:
        print(f"adc_dc: {failure}", file=sys.stderr)
        return 1
    codes = [code(x, gain) for x in xs]
    model_codes = [code(x, model_gain) for x in model_xs]
    wake = [abs(code(reconstruct(results[f"wake{index}"][0], beta) - zero, gain) - 512 - volt / LSB_V)
            for index, volt in enumerate(WAKE_INPUTS_V)]
    power = [vdd * results[f"dc{index}"][1] + vddd * results[f"dc{index}"][2] for index in range(len(DC_INPUTS_V))]

    for index, volt in enumerate(DC_INPUTS_V):
        print(f"# dc {volt:+.2f} V record {results[f'dc{index}'][0]} code {codes[index]} "
              f"ideal {512 + volt / LSB_V:.1f}")
    for index, volt in enumerate(WAKE_INPUTS_V):
        x = reconstruct(results[f"wake{index}"][0], beta) - zero
        print(f"# wake {volt:+.2f} V record {results[f'wake{index}'][0]} code {code(x, gain)}")
    print(f"# estimation records {results['est0'][0]} {results['est1'][0]} gain {gain:.2f} LSB per unit x")
    for index, volt in enumerate(DC_INPUTS_V):
        print(f"# model dc {volt:+.2f} V record {model_records[2 + index]} code {model_codes[index]} "
              f"transistors {codes[index]}")
    print(f"# model beta {model_beta:.5f} from block runs: "
          + " ".join(f"{name} {value:.6g}" for name, value in params.items() if isinstance(value, float)))
    print(f"beta = {beta:.5f}")
    print(f"error_lsb = {error:.4f}")
    print(f"fit_error_lsb = {fit_error:.4f}")
    print(f"wake_error_lsb = {max(wake):.4f}")
    print(f"offset_lsb = {zero * gain:.3f}")
    print(f"power_mw = {1e3 * sum(power) / len(power):.5f}")
    print(f"agreement_lsb = {max(abs(a - b) for a, b in zip(model_codes, codes))}")
    return 0


def range_ends(folder, header, netlist, vddd, vvp):
    work = []
    for name, wake, settled, held in RANGE_TRANSIENTS:
        plan = schedule(wake, settled)
        labels = [conversion[0] for conversion, _ in plan]
        work.append((name, os.path.join(folder, name), deck(name, plan, held, vddd, header, netlist, vvp), labels, vddd))
    results = {}
    for job in work:
        results.update(simulate(job))
    try:
        beta = estimate_beta(results["est0"][0], results["est1"][0])
        zero = offset(results["est0"][0], results["est1"][0], beta)
        xs = [reconstruct(results[f"end{index}"][0], beta) - zero for index in range(len(END_INPUTS_V))]
        gain, error, fit_error = fit_gain(xs, END_INPUTS_V)
    except DecodeError as failure:
        print(f"adc_dc: {failure}", file=sys.stderr)
        return 1
    for index, volt in enumerate(END_INPUTS_V):
        print(f"# end {volt:+.3f} V record {results[f'end{index}'][0]} code {code(xs[index], gain)} "
              f"ideal {512 + volt / LSB_V:.1f} unrounded {512 + gain * xs[index]:.2f}")
    print(f"beta = {beta:.5f}")
    print(f"range_error_lsb = {error:.4f}")
    print(f"range_fit_error_lsb = {fit_error:.4f}")
    return 0


def build_sequencer(folder):
    image = os.path.join(folder, "wimbex_seq_cosim.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "wimbex_seq_cosim", "-o", image, os.path.join(ROOT, "rtl", "wimbex_seq.sv")],
                   check=True)
    return image


if __name__ == "__main__":
    sys.exit(main())
