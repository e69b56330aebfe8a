import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The drivers of the core and comparator decks are kit cells, which the phase generator's netlist no longer brings.
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import make_core_benches as core  # noqa: E402
import make_ota_loop as loop  # noqa: E402
from model_run import NAMES, write_model_parameters as write_parameters  # noqa: E402
BOLTZMANN = 1.380649e-23

# CORE TRANSIENT
# One transient serves the residue map and the sampling switch. A sine through the 1 kohm input resistors is
# converted CONVERSIONS times, MAP_STEPS amplify phases each, with the decisions of the nominal map chosen ahead.
# The sine's frequency steps the sampling phase by SINE_STRIDE / CONVERSIONS of a period, so the samples take
# sixteen different levels over the input range, and the residues of P1 to P3 spread over the output range.
CONVERSIONS = 16
MAP_STEPS = 3
SINE_STRIDE = 5
SINE_OFFSET = 1 / 64      # of a period, so no two samples share a level
SINE_AMPLITUDE_V = 0.6
# 4 ns holds the fitted map within 0.005 mV of a 1 ns run on every residue (raw residues within 0.016 mV), as
# 2 ns does, for 17 % less CPU.
CORE_STEP_NS = 4.0
READ_BEFORE_NS = 1.0      # before the driver edge that opens Ch's top plate
MIN_MAP_POINTS = 12
# A curvature or settling term is kept only if it stands this many standard errors from zero.
SIGNIFICANCE = 3.0
NONLINEAR = {"delta2_per_v", "delta3_per_v2", "settle3_per_v2"}
MAX_RESIDUE_V = 0.7       # beyond it a decision chosen ahead has left the redundancy window

# NOISE
NOISE_NETWORKS = ["t", "h", "p"]
# The charge that a phase leaves behind is set by the voltage across the capacitor that samples it, which the
# switch's resistance filters. The output node alone also carries the switches' noise on the output's own few
# hundred femtofarads far above the loop bandwidth, which no capacitor samples. So the H and P networks are read
# across Cs and Cf (weighted 4:5) and across Ch, and the reading includes each switch's own kT/C.
SAMPLED = {
    "h": "(4 * (v(xarray_h.top_p) - v(xarray_h.bs_p)) + 5 * (v(xarray_h.top_p) - v(xarray_h.bf_p))"
         " - 4 * (v(xarray_h.top_n) - v(xarray_h.bs_n)) - 5 * (v(xarray_h.top_n) - v(xarray_h.bf_n))) / 9",
    "p": "(v(xarray_p.ht_p) - v(xp_p)) - (v(xarray_p.ht_n) - v(xn_p))",
}
NOISE_BAND = (1e3, 10e9)  # Hz, integration band of the network noise
NOISE_POINTS = 10         # per decade; 20 gave the same integrals within 0.1 %
CMFB_SEARCH_STEPS = 16    # 17 uV on the folding-source gates
# Drain current noise 4 k T gamma gm of the comparator's input pair. gamma 1 is above the long-channel 2/3 and
# stands for the short-channel excess at L 0.5 um.
CMP_GAMMA = 1.0

# COMPARATOR
CMP_SPAN_V = 0.25         # search from -250 to +250 mV, past the redundancy window either way
CMP_SEARCH_STEPS = 15     # 15 uV resolution
CMP_EDGE_NS = 5.0
CMP_READ_NS = 20.0
CMP_STOP_NS = 20.5
CMP_LATCH_DROP_V = 0.02   # the latch's n pair conducts once its nodes have fallen this far

ECHO = re.compile(r"^(residue|sample|ota_noise|sampled_noise|capacitance|comparator|cmfb_point)\s")
ERROR = re.compile(r"\berror\b|\bfailed\b|no such vector|not found|timestep too small|singular", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


# RUNNING
def run_deck(folder, name, lines):
    """Runs one deck; returns its log and the CPU seconds of the ngspice process."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {process.returncode}, see {log}")
    for line in text.splitlines():
        if ERROR.search(line) and not ECHO.match(line):
            raise BlockError(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return text, usage.ru_utime + usage.ru_stime


def echoed(text, tag, fields, where):
    """{key words: value} from the log lines 'tag key words... value' that have fields words after the tag."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + fields:
            raise BlockError(f"{where}: garbled line '{line.strip()}'")
        key = tuple(words[1:fields])
        try:
            value = float(words[fields])
        except ValueError:
            raise BlockError(f"{where}: no number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BlockError(f"{where}: '{line.strip()}' is not finite")
        if key in found:
            raise BlockError(f"{where}: '{tag} {' '.join(key)}' appears twice")
        found[key] = value
    return found


def expect(found, keys, tag, where):
    missing = [key for key in keys if key not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise BlockError(f"{where}: no '{tag} {' '.join(missing[0])}' line{more}")
    return [found[key] for key in keys]


# CORE DECKS
def core_lines(title, header, netlist, inputs, cycles, stop):
    lines = core.fixture(title, 0.0, includes=(f".include {header}", f".include {netlist}",
                                               f".include {STDCELLS}", f".include {ROOT}/cells/mdac_core.spice"),
                         inputs=inputs)
    lines[1] = "* Written by benches/model_blocks.py for the corner of its run."
    return lines + core.drivers(core.intervals(cycles), stop) + [""]


def ch_opens(cycle):
    """Time at which Ch's top plate opens at the end of the phi2 of cycle."""
    return core.rise(cycle + 1) + core.EDGES["p2e"][1]


def core_plan(conversions=CONVERSIONS, steps=MAP_STEPS, amplitude=SINE_AMPLITUDE_V):
    """Sampling cycle, sampling instant, input level, input slope and decisions of each conversion, and the sine's
    frequency and phase (degrees at time zero)."""
    spacing = (steps + 1) * core.PERIOD * 1e-9
    frequency = SINE_STRIDE / (conversions * spacing)
    # The charge is taken when the early phase opens the top plates of Cs and Cf.
    first = (core.fall(core.SAMPLE_CYCLE) + core.EDGES["p1e"][1]) * 1e-9
    phase = 360.0 * (SINE_OFFSET - frequency * first)
    plan = []
    for index in range(conversions):
        cycle = core.SAMPLE_CYCLE + index * (steps + 1)
        instant = core.fall(cycle) + core.EDGES["p1e"][1]
        angle = 2 * math.pi * frequency * instant * 1e-9 + math.radians(phase)
        volt = amplitude * math.sin(angle)
        slope = amplitude * 2 * math.pi * frequency * math.cos(angle)
        plan.append({"cycle": cycle, "instant": instant, "volt": volt, "slope": slope,
                     "decisions": core.ideal_decisions(volt, steps)})
    return plan, frequency, phase


def core_deck(header, netlist, plan, frequency, phase, amplitude=SINE_AMPLITUDE_V, step_ns=CORE_STEP_NS):
    cycles = [core.IDLE] * core.SAMPLE_CYCLE
    for conversion in plan:
        decisions = conversion["decisions"]
        cycles += [core.SAMPLE, core.held(decisions[0])] + [core.amplify(decision) for decision in decisions[1:]]
    cycles += [core.IDLE]
    last = plan[-1]
    stop = ch_opens(last["cycle"] + len(last["decisions"])) + 20.0
    inputs = [f"Vinp_src inp_src 0 sin(0.9 {amplitude / 2:.6f} {frequency:.6f} 0 0 {phase:.6f})",
              "Rinp inp_src inp 1k",
              f"Vinn_src inn_src 0 sin(0.9 {-amplitude / 2:.6f} {frequency:.6f} 0 0 {phase:.6f})",
              "Rinn inn_src inn 1k"]
    lines = core_lines("wimbex MDAC core converting a sine at the phase generator's timing, for the model",
                       header, netlist, inputs, cycles, stop)
    lines += [".control", "set num_threads=1", "save v(outp) v(outn) v(inp_src) v(inn_src)",
              f"tran {step_ns:g}n {stop:.1f}n",
              "let residue = v(outp) - v(outn)",
              "let source = v(inp_src) - v(inn_src)", "",
              "* SOURCE WHEN THE TOP PLATES OPEN, THEN T OUTPUT AND RESIDUES AS CH SAMPLES THEM"]
    for index, conversion in enumerate(plan):
        lines += [f"meas tran vin_{index} find source at={conversion['instant']:.2f}n",
                  f'echo "sample {index} $&vin_{index}"']
        for step in range(len(conversion["decisions"]) + 1):
            time = ch_opens(conversion["cycle"] + step) - READ_BEFORE_NS
            lines += [f"meas tran r_{index}_{step} find residue at={time:.2f}n",
                      f'echo "residue {index} {step} $&r_{index}_{step}"']
    return lines + [".endc", ".end"]


def read_core(text, plan, where):
    """Input levels, T outputs and residues (r0 = T output, r1 ... rK) of each conversion."""
    inputs = echoed(text, "sample", 2, where)
    found = echoed(text, "residue", 3, where)
    rows = []
    for index, conversion in enumerate(plan):
        volt, = expect(inputs, [(str(index),)], "sample", where)
        if abs(volt - conversion["volt"]) > 1e-6:
            raise BlockError(f"{where}: sample {index} reads {volt} V at the source, the plan has {conversion['volt']}")
        steps = len(conversion["decisions"])
        residues = expect(found, [(str(index), str(step)) for step in range(steps + 1)], "residue", where)
        for step, value in enumerate(residues):
            if abs(value) > MAX_RESIDUE_V:
                raise BlockError(f"{where}: residue {step} of conversion {index} is {value:.4f} V, outside the "
                                 "range, so the decisions chosen ahead do not hold")
        rows.append((volt, residues))
    return rows


def map_points(plan, rows):
    """(previous residue, decision, residue) of P2 on; P1 starts from the sampled charge, not from an H phase."""
    points = []
    for conversion, (_, residues) in zip(plan, rows):
        decisions = conversion["decisions"]
        points += [(residues[step - 1], decisions[step - 1], residues[step]) for step in range(2, len(decisions) + 1)]
    return points


# NOISE AND CAPACITANCE DECK
CAP_READOUT = [
    "* CAPACITOR ARRAY READOUT",
    "* Every plate sits at 0.9 V; the current into each bottom plate's source gives that capacitor alone.",
    "Vtop_p top_p 0 dc 0.9 ac 1",
    "Vtop_n top_n 0 dc 0.9 ac 1",
    "Vht_p ht_p 0 dc 0.9 ac 1",
    "Vht_n ht_n 0 dc 0.9 ac 1",
    "Vbs_p bs_p 0 0.9",
    "Vbf_p bf_p 0 0.9",
    "Vhb_p hb_p 0 0.9",
    "Vbs_n bs_n 0 0.9",
    "Vbf_n bf_n 0 0.9",
    "Vhb_n hb_n 0 0.9",
    "Xcaps top_p bs_p bf_p ht_p hb_p top_n bs_n bf_n ht_n hb_n 0 mdac_caps",
    ""]
CAPACITORS = ["cs_p", "cf_p", "ch_p", "cs_n", "cf_n", "ch_n"]


def cmfb_deck(header, netlist):
    """Network t alone, for the CMFB operating point that the noise deck then sets."""
    lines = ["wimbex CMFB operating point of the T network for the noise deck",
             "* Written by benches/model_blocks.py for the corner of its run.",
             f".include {header}", f".include {netlist}", ""]
    lines += loop.SURROUNDINGS + [line for name, label, closed in loop.NETWORKS if name == "t"
                                  for line in loop.network(name, label, closed)] + [""]
    search = [line.replace("repeat 22", f"repeat {CMFB_SEARCH_STEPS}") for line in loop.CMFB_POINT[:-2]]
    return lines + [".control", "set num_threads=1", ""] + search + ['echo "cmfb_point $&middle"', ".endc", ".end"]


def read_cmfb(text, where):
    point, = expect(echoed(text, "cmfb_point", 1, where), [()], "cmfb_point", where)
    return point


def noise_deck(header, netlist, cmfb_point):
    lines = ["wimbex OTA network noise and capacitor readout for the model's noise terms",
             "* Written by benches/model_blocks.py for the corner of its run.",
             f".include {header}", f".include {netlist}", ""]
    surroundings = [f"Vcmforce cmforce 0 {cmfb_point:.9f}" if line.startswith("Vcmforce ") else line
                    for line in loop.SURROUNDINGS]
    if surroundings == loop.SURROUNDINGS:
        raise BlockError("the OTA loop bench no longer sets cmforce with a source named Vcmforce")
    lines += surroundings
    for name, label, closed in loop.NETWORKS:
        if name in NOISE_NETWORKS:
            lines += loop.network(name, label, closed) + [""]
    lines += ["* NOISELESS READOUT ACROSS THE SAMPLING CAPACITORS"]
    lines += [f"Bsampled_{name} sampled_{name} 0 v = {expression}" for name, expression in SAMPLED.items()]
    lines += [""] + CAP_READOUT
    # No KLU here: it breaks .noise.
    lines += [".control", "set num_threads=1", "", "* NETWORK NOISE AT THE OUTPUT AND ACROSS THE SAMPLING CAPACITORS"]
    start, stop = NOISE_BAND
    for name in NOISE_NETWORKS:
        lines += [f"noise v(xp_{name}, xn_{name}) vinjp_{name} dec {NOISE_POINTS} {start:g} {stop:g}",
                  f"let noise_{name} = onoise_total",
                  f'echo "ota_noise {name} $&noise_{name}"']
    for name in SAMPLED:
        lines += [f"noise v(sampled_{name}) vinjp_{name} dec {NOISE_POINTS} {start:g} {stop:g}",
                  f"let sampled_{name} = onoise_total",
                  f'echo "sampled_noise {name} $&sampled_{name}"']
    lines += ["", "* CAPACITANCES", "ac lin 1 1meg 1meg", "let omega = 2 * pi * 1e6"]
    sources = {"cs": "Vbs", "cf": "Vbf", "ch": "Vhb"}
    for name in CAPACITORS:
        kind, side = name.split("_")
        lines += [f"let {name} = mag(i({sources[kind]}_{side})) / omega",
                  f'echo "capacitance {name} $&{name}"']
    return lines + [".endc", ".end"]


def run_noise(folder, header, netlist):
    """The CMFB point, then the noise deck at it; the log of the second and the CPU seconds of both."""
    text, first = run_deck(folder, "cmfb_point", cmfb_deck(header, netlist))
    point = read_cmfb(text, os.path.join(folder, "cmfb_point.log"))
    text, second = run_deck(folder, "noise", noise_deck(header, netlist, point))
    return text, first + second


def read_noise(text, where):
    noise = dict(zip(NOISE_NETWORKS, expect(echoed(text, "ota_noise", 2, where),
                                            [(name,) for name in NOISE_NETWORKS], "ota_noise", where)))
    noise.update(zip([f"{name}_sampled" for name in SAMPLED],
                     expect(echoed(text, "sampled_noise", 2, where), [(name,) for name in SAMPLED],
                            "sampled_noise", where)))
    caps = dict(zip(CAPACITORS, expect(echoed(text, "capacitance", 2, where),
                                       [(name,) for name in CAPACITORS], "capacitance", where)))
    for name, value in caps.items():
        if not 0.1e-12 < value < 20e-12:
            raise BlockError(f"{where}: capacitance {name} {value:.4g} F is not a capacitor of the array")
    return noise, caps


# COMPARATOR DECK
def input_devices(netlist):
    """Device paths inside the comparator of its input pair, from its subcircuit in the netlist: (inp side, inn
    side)."""
    with open(netlist) as handle:
        text = handle.read()
    # Continuation lines are joined first, since an extracted line may wrap.
    text = re.sub(r"\n\+", " ", text)
    inside, sides = False, {"inp": [], "inn": []}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "comparator"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and len(words) > 5 and "nfet" in words[5] and words[2] in sides:
            sides[words[2]].append(f"{words[0]}.m{words[5]}".lower())
    if not sides["inp"] or len(sides["inp"]) != len(sides["inn"]):
        raise BlockError(f"{netlist}: comparator input pair not found (inp {sides['inp']}, inn {sides['inn']})")
    return sides["inp"], sides["inn"]


def comparator_deck(header, netlist):
    positive, negative = input_devices(netlist)
    gm = [f"@m.xcmp.{device}[gm]" for device in positive + negative]
    edge = CMP_EDGE_NS - core.DRIVER_DELAY
    lines = ["wimbex comparator threshold and input-pair integration for the model",
             "* Written by benches/model_blocks.py for the corner of its run.",
             f".include {header}", f".include {netlist}", f".include {STDCELLS}", "",
             "* SUPPLIES", "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vss vss 0 0",
             "Vcm_src cm_src 0 0.9", "Rcm cm_src vcm 50", "Ccm vcm 0 100n", "",
             "* INPUT THROUGH THE OTA OUTPUT STAND-IN OF THE COMPARATOR BENCH",
             "Vsig_p sig_p 0 0.9",
             "Vsig_n sig_n 0 0.9",
             "Rsig_p sig_p cmp_p 1k",
             "Csig_p cmp_p vcm 2.4p",
             "Rsig_n sig_n cmp_n 1k",
             "Csig_n cmp_n vcm 2.4p", "",
             "* CLOCK THROUGH THE CORE'S DRIVER",
             f"Vclk clk_logic 0 pwl(0 0 {edge - core.EDGE_TIME:.2f}n 0 {edge:.2f}n {{vddd}})",
             "Xd_clk clk_logic vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2",
             "Cw_clk cmp_clk vss 10f", "",
             "Xcmp cmp_p cmp_n cmp_clk q qb vdda vss comparator", "",
             "* LOAD AS IN THE MACRO",
             "Xselect q vss vss vss vss vddd vddd selected sky130_fd_sc_hd__mux2_1",
             "Cw_q q vss 10f",
             "Cw_qb qb vss 10f", "",
             "* Every trial starts from the latch state of a 0 decision.",
             ".ic v(q)=0 v(qb)={vdd}", ""]

    def trial(volt, step):
        return [f"let plus = 0.9 + {volt} / 2", f"let minus = 0.9 - {volt} / 2",
                "alter vsig_p dc = $&plus", "alter vsig_n dc = $&minus", f"tran {step} {CMP_STOP_NS:g}n"]

    control = [".control", "set num_threads=1",
               "save v(q) v(vdda) v(xcmp.lp) v(xcmp.ln) " + " ".join(gm), "",
               "* THRESHOLD SEARCH",
               "* The search state is kept in variables, since each tran opens a new plot.",
               f"set low = {-CMP_SPAN_V:.6f}", f"set high = {CMP_SPAN_V:.6f}", "set volt = 0",
               "set seen_one = 0", "set seen_zero = 0", "set volt_one = 0", "set volt_zero = 0",
               f"repeat {CMP_SEARCH_STEPS}"]
    control += ["  " + line for line in trial("$volt", "50p")]
    control += [f"  meas tran decided find v(q) at={CMP_READ_NS:g}n",
                "  let half = v(vdda)[0] / 2",
                "  if decided gt half",
                "    set high = $volt", "    set seen_one = 1", "    set volt_one = $volt",
                "  else",
                "    set low = $volt", "    set seen_zero = 1", "    set volt_zero = $volt",
                "  end",
                "  let middle = ($low + $high) / 2",
                '  set volt = "$&middle"',
                "end", "",
                "* A search that saw one decision only has no bracket, so nothing more is printed and the run fails.",
                "if $seen_one * $seen_zero gt 0.5",
                "  let threshold = ($volt_one + $volt_zero) / 2",
                '  echo "comparator threshold $&threshold"',
                '  set threshold = "$&threshold"', "",
                "  * INPUT PAIR AT THE THRESHOLD",
                "  * The gm of both sides is integrated from the clock edge until the latch nodes fall, which ends",
                "  * the integration phase."]
    control += ["  " + line for line in trial("$threshold", "10p")]
    control += ["  let pair = (" + " + ".join(gm) + f") / {len(gm) // 2}",
                "  let latch = (v(xcmp.lp) + v(xcmp.ln)) / 2",
                f"  let level = v(vdda)[0] - {CMP_LATCH_DROP_V}",
                f"  meas tran t_end when latch=level fall=1 td={CMP_EDGE_NS - 1:g}n",
                f"  meas tran gm_area integ pair from={CMP_EDGE_NS - 1:g}n to=t_end",
                f"  let window = t_end - {CMP_EDGE_NS * 1e-9:g}",
                '  echo "comparator gm_integral $&gm_area"',
                '  echo "comparator window $&window"',
                "end", ".endc", ".end"]
    return lines + control


def read_comparator(text, where):
    found = echoed(text, "comparator", 2, where)
    threshold, area, window = expect(found, [("threshold",), ("gm_integral",), ("window",)], "comparator", where)
    if not -CMP_SPAN_V < threshold < CMP_SPAN_V:
        raise BlockError(f"{where}: comparator threshold {threshold} V is at the end of the search")
    if area <= 0 or not 0 < window < 10e-9:
        raise BlockError(f"{where}: integration window {window} s with gm integral {area} is not a decision")
    return threshold, area, window


# FITS
def stage(params, previous, sign):
    beta, ref, constant, square, cube, settle = params[:6]
    swing = (beta - 1) * previous - sign * ref
    return beta * previous - sign * ref + constant + square * previous ** 2 + cube * previous ** 3 + settle * swing ** 3


def fit_stage(points, before=None, significance=SIGNIFICANCE):
    """beta, ref_v, const_v, delta2_per_v, delta3_per_v2, settle3_per_v2 and the rms residual of the fit of
    r_k = beta r - s ref + const + d2 r^2 + d3 r^3 + e3 D^3, D = (beta - 1) r - s ref, to (r, s, r_k) points.

    With before, the decisions of the amplify phases before, the fit carries one more term, memory_v s_(k-1).
    A curvature or settling term smaller than significance times its standard error is set to zero and the rest
    refitted, least significant first, since the cubic terms trade against each other and against beta.
    """
    if len(points) < MIN_MAP_POINTS:
        raise BlockError(f"residue map: {len(points)} points do not determine the map (at least {MIN_MAP_POINTS})")
    previous = numpy.array([point[0] for point in points], dtype=float)
    signs = numpy.array([point[1] for point in points], dtype=float)
    targets = numpy.array([point[2] for point in points], dtype=float)
    earlier = numpy.zeros_like(previous) if before is None else numpy.array(before, dtype=float)
    if set(signs) != {-1.0, 1.0}:
        raise BlockError("residue map: the decisions never change, so ref_v and const_v are not separated")

    names = NAMES[:6] + ([] if before is None else ["memory_v"])
    active = list(range(len(names)))
    dropped = {}
    while True:
        params, deviation, rms = _fit_active(previous, signs, earlier, targets, active)
        weak = [(abs(params[index]) / deviation[index], index) for index in active
                if names[index] in NONLINEAR and abs(params[index]) < significance * deviation[index]]
        if not weak:
            break
        _, index = min(weak)
        dropped[names[index]] = float(significance * deviation[index])
        active.remove(index)
    if not 1.5 < params[0] < 2.0:
        raise BlockError(f"residue map: fitted beta {params[0]:.5f} is outside (1.5, 2.0)")
    fitted = {name: float(params[index]) for index, name in enumerate(names)}
    fitted["rms_v"] = rms
    fitted["dropped"] = dropped
    return fitted


def _fit_active(previous, signs, earlier, targets, active):
    """Gauss-Newton on the parameters in active (the rest held at zero); parameters, their standard errors and
    the rms residual."""
    count = len(active)
    params = numpy.zeros(7)

    def model(values):
        return stage(values, previous, signs) + values[6] * earlier

    def jacobian(values):
        beta, ref, _, _, _, settle = values[:6]
        swing = (beta - 1) * previous - signs * ref
        return numpy.column_stack([previous + 3 * settle * swing ** 2 * previous,
                                   -signs - 3 * settle * swing ** 2 * signs,
                                   numpy.ones_like(previous), previous ** 2, previous ** 3, swing ** 3, earlier])

    # Linear start without the settling term, then Gauss-Newton on the whole map.
    start = [index for index in active if index != 5]
    solution, _, rank, _ = numpy.linalg.lstsq(jacobian(params)[:, start], targets, rcond=None)
    if rank < len(start):
        raise BlockError("residue map: the residues do not determine beta, ref_v, const_v and the curvature")
    params[start] = solution
    for _ in range(50):
        columns = jacobian(params)[:, active]
        step, _, rank, singular = numpy.linalg.lstsq(columns, targets - model(params), rcond=None)
        if rank < count or singular[-1] < 1e-9 * singular[0]:
            raise BlockError("residue map: the residues do not determine the settling term apart from the curvature")
        params[active] += step
        if numpy.max(numpy.abs(step)) < 1e-13:
            break
    else:
        raise BlockError("residue map: the fit did not converge")
    residual = targets - model(params)
    columns = jacobian(params)[:, active]
    freedom = max(len(targets) - count, 1)
    covariance = (residual @ residual / freedom) * numpy.linalg.inv(columns.T @ columns)
    deviation = numpy.zeros(7)
    deviation[active] = numpy.sqrt(numpy.diag(covariance))
    return params, deviation, float(numpy.sqrt(numpy.mean(residual ** 2)))


def invert_stage(fitted, residue, sign):
    """The r that the fitted map takes to residue under decision sign."""
    params = [fitted[name] for name in NAMES[:6]]
    volt = (residue + sign * fitted["ref_v"] - fitted["const_v"]) / fitted["beta"]
    for _ in range(50):
        swing = (params[0] - 1) * volt - sign * params[1]
        slope = (params[0] + 2 * params[3] * volt + 3 * params[4] * volt ** 2
                 + 3 * params[5] * swing ** 2 * (params[0] - 1))
        step = (residue - stage(params, volt, sign)) / slope
        volt += step
        if abs(step) < 1e-15:
            return volt
    raise BlockError(f"sampling switch: the map does not invert at residue {residue}")


def fit_switch(inputs, sampled, slopes):
    """sw_offset_v, sw_gain, sw_k2_per_v and sw_k3_per_v2 of e_sw, and the rms residual.

    v_s - v = e_sw(v) - delay_s dv/dt: the tracking delay is fitted apart, since the model takes its input as held.
    """
    volts = numpy.array(inputs, dtype=float)
    errors = numpy.array(sampled, dtype=float) - volts
    if len(volts) < 7:
        raise BlockError(f"sampling switch: {len(volts)} samples do not determine a cubic and a delay (at least 7)")
    delays = -numpy.array(slopes, dtype=float)
    rows = numpy.column_stack([numpy.ones_like(volts), volts, volts ** 2, volts ** 3, delays])
    solution, _, rank, _ = numpy.linalg.lstsq(rows, errors, rcond=None)
    if rank < 5:
        raise BlockError("sampling switch: the samples do not span the input range and both slopes")
    rms = float(numpy.sqrt(numpy.mean((errors - rows @ solution) ** 2)))
    fitted = dict(zip(NAMES[10:14], (float(value) for value in solution[:4])))
    fitted["delay_s"] = float(solution[4])
    fitted["rms_v"] = rms
    return fitted


# NOISE TERMS
def noise_terms(caps, ota, beta, temp_c):
    """The model's sample_noise_v and step_noise_v, and every term apart (rms volts, where it is referred).

    ota holds the output noise of each network and the noise read across Cs and Cf in H (h_sampled) and across
    Ch in P (p_sampled), which already hold each switch's kT/C. The OTA's share is what is left above it."""
    kt = BOLTZMANN * (temp_c + 273.15)
    sampling = math.sqrt(kt / (caps["cs_p"] + caps["cf_p"]) + kt / (caps["cs_n"] + caps["cf_n"]))
    hold = math.sqrt(kt / caps["ch_p"] + kt / caps["ch_n"])
    for name, floor in (("h_sampled", sampling), ("p_sampled", hold)):
        if ota[name] < 0.9 * floor:
            raise BlockError(f"noise across the sampling capacitors of {name[0].upper()} reads {ota[name]:.3g} V, "
                             f"under its switch's kT/C of {floor:.3g} V")
    # A step's residue carries Ch's sample of P directly, and the H phase's sample on Cs and Cf through the gain
    # beta of the next amplify phase.
    step = math.hypot(ota["p_sampled"], beta * ota["h_sampled"])
    referral = math.sqrt(beta ** 2 - 1)
    terms = {
        "input_ktc": (sampling, "input (sample_noise_v): Cs and Cf sampling the input"),
        "p_sampled": (ota["p_sampled"], "residue of each P step: read across Ch, its switch's kT/C included"),
        "hold_ktc": (hold, "of p_sampled: Ch's kT/C"),
        "ota_p": (math.sqrt(max(ota["p_sampled"] ** 2 - hold ** 2, 0.0)), "of p_sampled: the OTA, above kT/C"),
        "h_sampled": (beta * ota["h_sampled"], "residue of each P step: read across Cs and Cf in H, times beta"),
        "resample_ktc": (beta * sampling, "of h_sampled: kT/C of Cs and Cf, times beta"),
        "ota_h": (beta * math.sqrt(max(ota["h_sampled"] ** 2 - sampling ** 2, 0.0)),
                  "of h_sampled: the OTA, above kT/C, times beta"),
        "ota_p_output": (ota["p"], "P network noise at the output node, not sampled as it stands"),
        "ota_h_output": (ota["h"], "H network noise at the output node, not sampled as it stands"),
        "ota_t": (ota["t"], "T output at the b1 decision only, outside the model (T stores no charge)"),
        "step_total": (step, "residue of each P step (step_noise_v)"),
        "step_input": (step / referral, "input, the P steps summed as 1/(beta^2 - 1)"),
        "input_total": (math.sqrt(sampling ** 2 + step ** 2 / referral ** 2), "input, all terms"),
    }
    return sampling, step, terms


def comparator_noise(gm_area, temp_c, gamma=CMP_GAMMA):
    """Input-referred rms of the input pair integrating for the window: 4 k T gamma / integral of gm dt.

    Each side's drain noise 4 k T gamma gm integrates on its node as the signal gm v / 2 does, so the node
    capacitance and the window's length cancel."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * gamma / gm_area)


# ENTRY POINTS
def block_parameters(folder, header, netlist, jobs=3):
    os.makedirs(folder, exist_ok=True)
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    plan, frequency, phase = core_plan()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {"core": pool.submit(run_deck, folder, "core", core_deck(header, netlist, plan, frequency, phase)),
                   "noise": pool.submit(run_noise, folder, header, netlist),
                   "comparator": pool.submit(run_deck, folder, "comparator", comparator_deck(header, netlist))}
        logs = {name: future.result() for name, future in futures.items()}
    where = {name: os.path.join(folder, f"{name}.log") for name in logs}

    # RESIDUE MAP
    rows = read_core(logs["core"][0], plan, where["core"])
    # The residue after P_k also moves with the decision of P_(k-1), by about 3 mV at tt: a charge error as Cs's
    # bottom plate leaves the reference for the output at the start of H. Without that term the fit turns the
    # memory into beta and the curvature, so the six terms alone are fitted only for the report.
    points = map_points(plan, rows)
    before = [conversion["decisions"][step - 2] for conversion in plan
              for step in range(2, len(conversion["decisions"]) + 1)]
    fitted = fit_stage(points, before)
    try:
        plain = fit_stage(points)
    except BlockError as failure:
        plain = {"beta": math.nan, "rms_v": math.nan, "failure": str(failure)}

    # SAMPLING SWITCH
    # The P1 residue, taken back through the fitted map, is the held value that the model's own P1 needs. The T
    # output is fitted as well, for the T network's own gain error, which then stays out of e_sw.
    volts = [volt for volt, _ in rows]
    slopes = [conversion["slope"] for conversion in plan]
    held = [invert_stage(fitted, residues[1], conversion["decisions"][0])
            for conversion, (_, residues) in zip(plan, rows)]
    switch = fit_switch(volts, held, slopes)
    tracked = fit_switch(volts, [residues[0] for _, residues in rows], slopes)

    # NOISE
    ota, caps = read_noise(logs["noise"][0], where["noise"])
    sample_noise, step_noise, terms = noise_terms(caps, ota, fitted["beta"], temp_c)
    threshold, gm_area, window = read_comparator(logs["comparator"][0], where["comparator"])
    cmp_noise = comparator_noise(gm_area, temp_c)
    terms["comparator"] = (cmp_noise, "comparator input: input pair over its integration phase")

    params = {name: fitted[name] for name in NAMES[:6]}
    params["memory_v"] = fitted["memory_v"]
    params.update({"sample_noise_v": sample_noise, "step_noise_v": step_noise, "cmp_threshold_v": threshold,
                   "cmp_noise_v": cmp_noise})
    params.update({name: switch[name] for name in NAMES[10:14]})
    params["terms"] = terms
    params["cpu_s"] = sum(cpu for _, cpu in logs.values())
    stage_params = [fitted[name] for name in NAMES[:6]]
    params["checks"] = {
        "map_points": len(points),
        "map_rms_v": fitted["rms_v"],
        "map_terms_dropped_below_v": fitted["dropped"],
        "six_term_rms_v": plain["rms_v"],
        "six_term_beta": plain["beta"],
        "p1_from_t_output_error_v": max(abs(stage(stage_params, residues[0], conversion["decisions"][0]) - residues[1])
                                        for conversion, (_, residues) in zip(plan, rows)),
        "switch_rms_v": switch["rms_v"],
        "switch_delay_s": switch["delay_s"],
        "t_output_offset_v": tracked["sw_offset_v"],
        "t_output_gain": tracked["sw_gain"],
        "capacitance_f": caps,
        "cmp_window_s": window,
        "cpu_by_run_s": {name: cpu for name, (_, cpu) in logs.items()},
    }
    return params
