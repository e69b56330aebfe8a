"""Write benches/offset_mc.sp and benches/core_settle.sp, the MDAC core driven alone through its switch drivers."""
import os

PERIOD = 625.0
FIRST_RISE = 100.0
SAMPLE_CYCLE = 3          # cycle 0 of the conversion; cycles 1 and 2 are idle refreshes after the precharge
PRECHARGE_END = FIRST_RISE + PERIOD + 0.5
BETA = 1.8
REFERENCE = 0.52          # (beta - 1)(vrefp - vrefn), 0.8 x 0.65 V
FIT_STEPS = 7             # P1 to P7: one S and T cycle, then six H and P cycles
SEARCH_STEPS = 6         # 0.9 mV resolution against the 40 mV offset row
SEARCH_SPAN = 0.06        # residue span searched either side of zero, V
OFFSET_STEP = 2.0         # ns; 1, 2 and 4 ns gave one sample's offset within 0.01 mV
SETTLE_INPUT = -0.072     # edge of the redundancy window, decided as 1: the 0.578 V step of P1
SETTLE_HOLD = 3000.0

# EDGE TIMES
# Switch-control edges at the driver outputs, in ns after the clock's rising (R) or falling (F) edge at the pin,
# typed in from phase_order at tt (R46, `signoff sim signoff/wimbex.toml phase_order --corner tt`, transistor
# phase generator): cso for "p1", stv for "p1e", con for "p2", htv for "p2e". A control that follows phi1 rises on
# "p1" after R and falls after F; "p1e" is the early phi1 of the top plates, "p2e" the phi2 of Ch's top plate,
# which opens early at the end of P.
EDGES = {
    "p1": (26.21, 1.30),
    "p1e": (25.97, 0.85),
    "p2": (2.34, 24.60),
    "p2e": (2.38, 4.70),
    "cmp_clk": (5.94, 2.60),
}
DRIVER_DELAY = 0.15       # buf_2 and inv_2 into 30 to 40 fF (tt)
EDGE_TIME = 0.2

# SWITCH STATES
# Controls closed in each half cycle, with the phase whose edges they follow.
IDLE = ({"stv": "p1e", "cso": "p1", "cfo": "p1", "htv": "p1", "ors": "p1"},
        {"stv": "p2", "cso": "p2", "cfo": "p2", "htv": "p2e", "ors": "p2"})
SAMPLE = ({"smp": "p1", "stv": "p1e", "htv": "p1", "ors": "p1"},
          {"con": "p2", "cso": "p2", "cfo": "p2", "htv": "p2e"})


def held(decision):
    ref = "rp" if decision > 0 else "rn"
    return ({"con": "hold", "cso": "p1", "cfo": "p1", "htv": "p1"},
            {"con": "p2", "cfo": "p2", ref: "p2", "htv": "p2e"})


def amplify(decision):
    ref = "rp" if decision > 0 else "rn"
    return ({"stv": "p1e", "cso": "p1", "cfo": "p1", "hts": "p1"},
            {"con": "p2", "cfo": "p2", ref: "p2", "htv": "p2e"})


CONTROLS = ["smp", "scm", "stv", "con", "cso", "cfo", "rp", "rn", "htv", "hts", "ors"]
WIDE = ["c1", "c2"]


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


def intervals(cycles, hold=None):
    """On intervals (start, end) of every control over a list of (phi1 state, phi2 state) cycles.

    With hold set, the last phi2 lasts until then.
    """
    spans = {name: [] for name in CONTROLS + WIDE + ["cmp_clk"]}
    for name, phase in IDLE[1].items():
        spans[name].append((0.0, rise(0) + EDGES[phase][1]))
    spans["c2"].append((0.0, rise(0) + EDGES["p2"][1]))
    for index, (first, second) in enumerate(cycles):
        for name, phase in first.items():
            if phase == "hold":
                continue
            spans[name].append((rise(index) + EDGES[phase][0], fall(index) + EDGES[phase][1]))
        for name, phase in second.items():
            start = fall(index) + EDGES[phase][0]
            end = rise(index + 1) + EDGES[phase][1]
            if hold and index == len(cycles) - 1:
                end = hold
            if name == "con" and "con" in first and first["con"] == "hold":
                start = spans["con"].pop()[0]
            spans[name].append((start, end))
        spans["c1"].append((rise(index) + EDGES["p1"][0], fall(index) + EDGES["p1"][1]))
        last = hold and index == len(cycles) - 1
        spans["c2"].append((fall(index) + EDGES["p2"][0], hold if last else rise(index + 1) + EDGES["p2"][1]))
        if rise(index) > PRECHARGE_END:
            spans["cmp_clk"].append((rise(index) + EDGES["cmp_clk"][0], fall(index) + EDGES["cmp_clk"][1]))
    return spans


def pwl(spans, stop):
    """Logic-node PWL that puts the driver output edges at the span times."""
    points = ["0 0"]
    for start, end in spans:
        if start > stop:
            break
        last = end > stop
        if last:
            end = stop + 10 * PERIOD
        start -= DRIVER_DELAY
        end -= DRIVER_DELAY
        if start <= 0:
            points = [f"0 {{vddd}}"]
        else:
            points += [f"{start - EDGE_TIME:.2f}n 0", f"{start:.2f}n {{vddd}}"]
        points += [f"{end - EDGE_TIME:.2f}n {{vddd}}", f"{end:.2f}n 0"]
        if last:
            break
    return " ".join(points)


def drivers(spans, stop):
    lines = ["* SWITCH DRIVERS",
             "* Logic nodes from PWL at the phase generator's edge times, each through the kit driver that the",
             "* phase generator uses for it, into the same wire estimate."]
    for name in CONTROLS + WIDE:
        size = 4 if name in WIDE else 2
        lines += [f"V{name} {name}_logic 0 pwl({pwl(spans[name], stop)})",
                  f"Xd_{name} {name}_logic vss vss vddd vddd {name} sky130_fd_sc_hd__buf_{size}",
                  f"Xd_{name}_b {name}_logic vss vss vddd vddd {name}_b sky130_fd_sc_hd__inv_{size}",
                  f"Cw_{name} {name} vss 10f",
                  f"Cw_{name}_b {name}_b vss 10f"]
    lines += [f"Vpre pre_logic 0 pwl(0 {{vddd}} {PRECHARGE_END - DRIVER_DELAY - EDGE_TIME:.2f}n {{vddd}} "
              f"{PRECHARGE_END - DRIVER_DELAY:.2f}n 0)",
              "Xd_pre pre_logic vss vss vddd vddd pre_a sky130_fd_sc_hd__buf_4",
              "Xd_pre_b pre_logic vss vss vddd vddd pre_ab sky130_fd_sc_hd__inv_4",
              "Cw_pre_a pre_a vss 10f",
              "Cw_pre_ab pre_ab vss 10f",
              f"Vcmp_clk cmp_clk_logic 0 pwl({pwl(spans['cmp_clk'], stop)})",
              "Xd_cmp_clk cmp_clk_logic vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_2",
              "Cw_cmp_clk cmp_clk vss 10f"]
    return lines


def fixture(title, volt, includes=(".include cells/mdac_core.spice",), inputs=None):
    """Deck opening: supplies, references, input, bias, core and comparator.

    inputs, if given, replaces the DC input source lines (the input still goes through 1 kohm per side).
    """
    if inputs is None:
        inputs = [f".param vin={volt:.6f}",
                  "Vinp_src inp_src 0 {0.9 + vin / 2}",
                  "Rinp inp_src inp 1k",
                  "Vinn_src inn_src 0 {0.9 - vin / 2}",
                  "Rinn inn_src inn 1k"]
    return [title,
            "* Generated by scripts/make_core_benches.py; edit the script, not this deck.",
            *includes,
            "",
            "* SUPPLIES AND REFERENCES",
            "Vdda vdda 0 {vdd}",
            "Vddd vddd 0 {vddd}",
            "Vss vss 0 0",
            "Vrefp_src refp_src 0 1.225",
            "Rrefp refp_src vrefp 50",
            "Crefp vrefp 0 100n",
            "Vrefn_src refn_src 0 0.575",
            "Rrefn refn_src vrefn 50",
            "Crefn vrefn 0 100n",
            "Vcm_src cm_src 0 0.9",
            "Rcm cm_src vcm 50",
            "Ccm vcm 0 100n",
            "",
            "* INPUT THROUGH 1 KOHM PER SIDE",
            *inputs,
            "",
            "* BIAS, ENABLED FROM THE START",
            "Ven en_src 0 {vddd}",
            "Ren en_src en 50",
            "Xbias en ibias vdda vss bias",
            "Cw_ibias ibias vss 20f",
            "",
            "* CORE",
            "Xcore inp inn vrefp vrefn vcm outp outn",
            "+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b",
            "+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre_a pre_ab en ibias vdda vss mdac_core",
            "",
            "* COMPARATOR AND ITS LOAD",
            "* The comparator output drives the force multiplexer of the phase generator.",
            "Xcmp outp outn cmp_clk cmp_q cmp_qb vdda vss comparator",
            "Xselect cmp_q vss vss vss vss vddd vddd selected sky130_fd_sc_hd__mux2_1",
            "Cw_cmp_q cmp_q vss 10f",
            "Cw_cmp_qb cmp_qb vss 10f",
            "",
            "* Switched-capacitor charge on floating nodes needs a tighter relative tolerance than the default 1e-3.",
            ".option klu reltol=1e-4",
            ""]


def conversion(decisions):
    cycles = [IDLE] * SAMPLE_CYCLE + [SAMPLE, held(decisions[0])]
    cycles += [amplify(decision) for decision in decisions[1:]]
    return cycles + [IDLE]


def ideal_decisions(first_residue, steps):
    decisions, residue = [], first_residue
    for _ in range(steps):
        decision = 1 if residue >= 0 else -1
        decisions.append(decision)
        residue = BETA * residue - decision * REFERENCE
    return decisions


# OFFSET BENCH
def offset_deck():
    # The search sets the input so that r1 = beta v - R sweeps zero, and reads the comparator's decision at the
    # end of P1 against the residue that it saw. The first run continues into six H and P cycles for the fit.
    middle = REFERENCE / BETA
    span = SEARCH_SPAN / BETA
    decisions = [1] + ideal_decisions(0.0, FIT_STEPS - 1)
    cycles = conversion(decisions)
    p1_end = rise(SAMPLE_CYCLE + 2)
    fit_stop = rise(SAMPLE_CYCLE + FIT_STEPS + 1) + 50
    search_stop = p1_end + 150
    lines = fixture("wimbex offset referred to the comparator on the MDAC core, one mismatch sample", middle)
    lines += drivers(intervals(cycles), fit_stop) + [""]
    residues = [".control", "set num_threads=1",
                "save v(outp) v(outn) v(cmp_clk) v(cmp_q) v(vddd)",
                f"tran {OFFSET_STEP:g}n {fit_stop:.1f}n", "",
                "* RESIDUE AFTER EACH AMPLIFY PHASE"]
    for step, decision in enumerate(decisions, start=1):
        at = rise(SAMPLE_CYCLE + step + 1) - 2
        residues += [f"meas tran out_p find v(outp) at={at:.1f}n",
                     f"meas tran out_n find v(outn) at={at:.1f}n",
                     "let residue = out_p - out_n",
                     f'echo "residue {step} $&residue {1 if decision > 0 else 0}"']
    search = ["", "* COMPARATOR THRESHOLD ON THE CORE'S OUTPUTS",
              "* The search state is kept in variables, since each tran opens a new plot.",
              f"set low = {middle - span:.6f}",
              f"set high = {middle + span:.6f}",
              f"set volt = {middle:.6f}",
              "set seen_one = 0",
              "set seen_zero = 0",
              "set residue_one = 0",
              "set residue_zero = 0",
              "set index = 0",
              f"repeat {SEARCH_STEPS + 1}",
              f"  meas tran t_fire when v(cmp_clk)=0.85 rise=1 td={p1_end - 5:.1f}n",
              "  meas tran fired_p find v(outp) at=t_fire",
              "  meas tran fired_n find v(outn) at=t_fire",
              f"  meas tran decided find v(cmp_q) at={p1_end + 100:.1f}n",
              "  let seen = fired_p - fired_n",
              "  if decided gt 0.9",
              "    set high = $volt",
              "    set seen_one = 1",
              '    set residue_one = "$&seen"',
              "  else",
              "    set low = $volt",
              "    set seen_zero = 1",
              '    set residue_zero = "$&seen"',
              "  end",
              "  let middle = ($low + $high) / 2",
              '  set volt = "$&middle"',
              "  let next = $index + 1",
              '  set index = "$&next"',
              f"  if $index lt {SEARCH_STEPS + 1}",
              "    alterparam vin = $volt",
              "    reset",
              f"    tran {OFFSET_STEP:g}n {search_stop:.1f}n",
              "  end",
              "end",
              "let threshold = ($residue_one + $residue_zero) / 2",
              "let resolution_mv = ($residue_one - $residue_zero) * 1e3",
              "* A search that saw only one decision has no bracket, so no threshold is printed and the run fails.",
              "if $seen_one * $seen_zero gt 0.5",
              '  echo "comparator_threshold $&threshold"',
              "end",
              'echo "threshold_resolution_mv = $&resolution_mv"',
              ".endc", ".end"]
    return lines + residues + search


# SETTLING BENCH
def settle_deck():
    cycles = [IDLE] * SAMPLE_CYCLE + [SAMPLE, held(1)]
    amp_start = fall(SAMPLE_CYCLE + 1) + EDGES["p2"][0]
    stop = amp_start + SETTLE_HOLD
    lines = fixture("wimbex MDAC core settling in the amplify phase, largest residue step", SETTLE_INPUT)
    lines += drivers(intervals(cycles, stop + PERIOD), stop) + [""]
    lines += [".control", "set num_threads=1",
              "save v(outp) v(outn) v(c2) v(vddd)",
              f"tran 0.5n {stop:.1f}n",
              "let residue = v(outp) - v(outn)",
              f"meas tran t_amp when v(c2)=0.9 rise=1 td={amp_start - 5:.1f}n",
              f"meas tran final find residue at={stop - 20:.1f}n",
              f"meas tran start find residue at={amp_start - 2:.1f}n",
              "let error = abs(residue - final)",
              "let tolerance = 0.0005 * abs(final)",
              "meas tran t_settled when error=tolerance cross=last",
              "let settle_ns = (t_settled - t_amp) * 1e9",
              "let step_v = final - start",
              "* A final residue near zero means that P1 never ran, so no figure is printed and the row fails.",
              "if abs(final) gt 0.3",
              '  echo "settle_ns = $&settle_ns"',
              "end",
              'echo "step_v = $&step_v"',
              ".endc", ".end"]
    return lines


if __name__ == "__main__":
    here = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
    for name, text in (("offset_mc.sp", offset_deck()), ("core_settle.sp", settle_deck())):
        with open(os.path.join(here, name), "w") as handle:
            handle.write("\n".join(text) + "\n")
