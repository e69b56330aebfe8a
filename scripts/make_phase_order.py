"""Write benches/phase_order.sp, the phase-generator ordering deck."""
import os
import random

T = 625.0
R0 = 500.0
IDLE = 16
CYCLES = [IDLE, IDLE, 0, 1, 2, 3, 15, 0, 1, 2, 15]
ESTIMATION = {7}          # list indices of cycle 0 in estimation
FORCED = {8}              # list indices of the forced cycle 1
LAG = 0.3                 # register and bridge delay after the clock edge, ns
EDGE = 0.2

# TIME STEPS
# A pacing source puts a breakpoint every STEP inside the windows around the edges, and the quiet parts
# of each half period take steps up to MAX_STEP. The truncation error alone steps over the edges and
# puts them on one time point, so the windows can't be left to it.
STEP = 0.1
MAX_STEP = 5.0
WINDOW_RISE = (-2.0, 50.0)    # ns around each rising clock edge, to past the late phi2 fall at ss
WINDOW_FALL = (-2.0, 8.0)

# vddd disturbance over one late fall of phi2
NOISE_CYCLE = 4           # list index of the disturbed cycle (P2 ends on its rising edge)
NOISE_SEED = 20261223
NOISE_AMPLITUDE = 0.03    # V, uniform
NOISE_INTERVAL = 0.5      # ns between random values
NOISE_SPAN = (-5.0, 100.0)

CONTROLS = ["smp", "scm", "stv", "con", "cso", "cfo", "rp", "rn", "htv", "hts", "ors", "c1", "c2"]


def rise(n):
    return R0 + n * T


def fall(n):
    return R0 + n * T + T / 2


def phi1(cycle, est):
    return dict(smp=cycle == 0, cal=cycle == 0 and est, thd=cycle == 1, hld=2 <= cycle <= 14, rst=cycle in (15, IDLE))


def phi2(cycle):
    return dict(trk=cycle == 0, amp=1 <= cycle <= 14, rst=cycle in (15, IDLE))


def next_cycle(n):
    return CYCLES[n + 1] if n + 1 < len(CYCLES) else IDLE


# SEQUENCER STAND-IN WAVES
waves = {k: [] for k in ["e1_smp", "e1_cal", "e1_thd", "e1_hld", "e1_rst", "e2_trk", "e2_amp", "e2_rst", "force", "fval"]}


def put(name, t, v):
    w = waves[name]
    if not w:
        w.append((0.0, v))
        return
    if w[-1][1] != v:
        w.append((t, w[-1][1]))
        w.append((t + EDGE, v))


for k, v in phi1(IDLE, False).items():
    put("e1_" + k, 0, v)
for k, v in phi2(IDLE).items():
    put("e2_" + k, 0, v)
put("force", 0, False)
put("fval", 0, False)
for n, cycle in enumerate(CYCLES):
    for k, v in phi2(cycle).items():
        put("e2_" + k, rise(n) + LAG, v)
    put("force", rise(n) + LAG, n in FORCED)
    put("fval", rise(n) + LAG, n in FORCED)
    for k, v in phi1(next_cycle(n), n + 1 in ESTIMATION).items():
        put("e1_" + k, fall(n) + LAG, v)


def pwl(w):
    return " ".join(f"{t:g}n {{vddd}}" if v else f"{t:g}n 0" for t, v in w)


# CLOCK, STOPPED LOW IN THE LAST PHI2
# The clock stops in phi2 of cycle 15, where stv, cso, cfo, htv and ors are closed, and rst_n then falls
# with en still high. Every switch control must open from the pins alone.
last = len(CYCLES) - 1
clock = [(0.0, 0)]
for n in range(len(CYCLES)):
    clock += [(rise(n) - 0.5, 0), (rise(n) + 0.5, 1), (fall(n) - 0.5, 1), (fall(n) + 0.5, 0)]
rst_fall = fall(last) + 100
stop = rst_fall + 100

# PACING WINDOWS
windows = [(40.0, 60.0), (90.0, 110.0), (290.0, 310.0)]
for n in range(len(CYCLES)):
    windows.append((rise(n) + WINDOW_RISE[0], rise(n) + WINDOW_RISE[1]))
    windows.append((fall(n) + WINDOW_FALL[0], fall(n) + WINDOW_FALL[1]))
windows.append((rst_fall - 2, rst_fall + 20))
windows.sort()
merged = []
for start, end in windows:
    if merged and start <= merged[-1][1]:
        merged[-1] = (merged[-1][0], max(merged[-1][1], end))
    else:
        merged.append((start, end))
pacing = [(0.0, 0)]
for start, end in merged:
    count = int(round((end - start) / STEP))
    pacing += [(start + i * STEP, i % 2) for i in range(count + 1)]

# VDDD DISTURBANCE
generator = random.Random(NOISE_SEED)
noise_start = rise(NOISE_CYCLE) + NOISE_SPAN[0]
noise_stop = rise(NOISE_CYCLE) + NOISE_SPAN[1]
supply = [(0.0, 0.0), (noise_start, 0.0)]
t = noise_start + NOISE_INTERVAL
while t < noise_stop:
    supply.append((t, generator.uniform(-NOISE_AMPLITUDE, NOISE_AMPLITUDE)))
    t += NOISE_INTERVAL
supply.append((t, 0.0))

# HANDOVERS: (off net, on net, window start)
pairs = []


def at(name_off, name_on, t0):
    pairs.append((name_off, name_on, t0))


for n, cycle in enumerate(CYCLES):
    r, f = rise(n), fall(n)
    if cycle == 0:
        sample = "scm" if n in ESTIMATION else "smp"
        for a, b in [(sample, "cfo"), (sample, "cso"), ("stv", "con"), ("ors", "con")]:
            at(a, b, f - 2)
        at("cso", sample, r - 2)
        at("cfo", sample, r - 2)
    if cycle == 1:
        at("cso", "ref", f - 2)
    if 2 <= cycle <= 14:
        for a, b in [("ref", "cso"), ("con", "stv"), ("htv", "hts"), ("htv", "cmp_clk")]:
            at(a, b, r - 2)
        for a, b in [("hts", "htv"), ("cso", "ref"), ("stv", "con")]:
            at(a, b, f - 2)
    if cycle == 15:
        for a, b in [("ref", "cso"), ("con", "stv"), ("con", "ors"), ("htv", "cmp_clk")]:
            at(a, b, r - 2)


def low(x, y):
    return f"({x} + {y} - abs({x} - {y})) / 2"


def high(x, y):
    return f"({x} + {y} + abs({x} - {y})) / 2"


lines = []
L = lines.append
L("phase order of the phase generator with its switch loads")
L("* Generated by scripts/make_phase_order.py; edit the script, not this deck.")
L("")
L("* SUPPLIES AND REFERENCES")
L("Vdda vdda 0 {vdd}")
L(f"* vddd carries a +-{NOISE_AMPLITUDE * 1000:g} mV random disturbance (seed {NOISE_SEED}) over the late phi2 fall at {rise(NOISE_CYCLE):g} ns")
L("Vddd vddd 0 pwl(" + " ".join(f"{t:g}n {{vddd{v:+.5f}}}" for t, v in supply) + ")")
L("Vcm_src vcm_src 0 0.9")
L("Rcm vcm_src vcm 50")
L("")
L("* CLOCK THROUGH 50 OHM, 1 NS EDGES")
L("Vclk clk_src 0 pwl(" + " ".join(f"{t:g}n {{vddd}}" if v else f"{t:g}n 0" for t, v in clock) + ")")
L("Rclk clk_src clk 50")
L("")
L("* SEQUENCER STAND-IN")
L("* Each enable moves 0.3 ns after its edge, as the sequencer's would, through a cell as the bridge would.")
for name, w in waves.items():
    L(f"V{name} {name}_src 0 pwl({pwl(w)})")
    L(f"Xb_{name} {name}_src vss vss vddd vddd {name} sky130_fd_sc_hd__buf_1")
L("Vpre pre_src 0 pwl(0 {vddd} 300n {vddd} 300.2n 0)")
L("Xb_pre pre_src vss vss vddd vddd pre sky130_fd_sc_hd__buf_1")
L("* en and rst_n from the pins through 50 ohm with 1 ns edges")
L("Ven en_src 0 pwl(0 0 100n 0 101n {vddd})")
L("Ren en_src en 50")
L(f"Vrst rst_src 0 pwl(0 0 50n 0 51n {{vddd}} {rst_fall - 0.5:g}n {{vddd}} {rst_fall + 0.5:g}n 0)")
L("Rrst rst_src rst_n 50")
L("Vss vss 0 0")
L("")
L("* PACING SOURCE")
L(f"* Breakpoints every {STEP:g} ns in the windows around the edges; it drives nothing but its resistor.")
L("Vpace pace 0 pwl(" + " ".join(f"{t:.1f}n {v}m" for t, v in pacing) + ")")
L("Rpace pace 0 1k")
L("")
L("* COMPARATOR ON ALTERNATING INPUTS")
L(f"Vcmp_p cmp_p_src 0 pulse(0.87 0.93 {R0 + T / 2:g}n 1n 1n {T - 1:g}n {2 * T:g}n)")
L(f"Vcmp_n cmp_n_src 0 pulse(0.93 0.87 {R0 + T / 2:g}n 1n 1n {T - 1:g}n {2 * T:g}n)")
L("Rcmp_p cmp_p_src cmp_p 1k")
L("Rcmp_n cmp_n_src cmp_n 1k")
L("Xcmp cmp_p cmp_n cmp_clk cmp_q cmp_qb vdda vss comparator")
L("Cw_cmp_q cmp_q vss 10f")
L("Cw_cmp_qb cmp_qb vss 10f")
L("")
L("* PHASE GENERATOR")
L("Xpg clk en rst_n e1_smp e1_cal e1_thd e1_hld e1_rst e2_trk e2_amp e2_rst force fval pre cmp_q dec cmp_clk")
L("+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b")
L("+ c1 c1_b c2 c2_b pre_a pre_ab vddd vss phasegen")
L("Cw_dec dec vss 5f")
L("")
L("* SWITCH LOADS")
loads = dict(smp=4, scm=4, stv=2, con=2, cso=2, cfo=2, rp=2, rn=2, htv=2, hts=2, ors=4, c1=8, c2=8, pre_a=10)
for net, count in loads.items():
    gb = "pre_ab" if net == "pre_a" else net + "_b"
    for i in range(count):
        L(f"Xl_{net}_{i} vcm vcm {net} {gb} vdda vss tgate")
L("")
L(".control")
L("set num_threads=1")
L("save v(vddd) v(clk) v(cmp_clk) v(dec) " + " ".join(f"v({n}) v({n}_b)" for n in CONTROLS)
  + " v(xpg.p2e) v(xpg.p2) v(xpg.p2e_slow) v(xpg.decision)")
L(f"tran {STEP:g}n {stop:g}n 0 {MAX_STEP:g}n")
L("")
L("* NORMALISED CONTROLS")
for n in CONTROLS:
    if n in ("rp", "rn"):
        continue
    L(f"let {n}_n = v({n}) / v(vddd)")
    L(f"let {n}_bn = v({n}_b) / v(vddd)")
L("let ref_n = (v(rp) + v(rn)) / v(vddd)")
L("let ref_bn = (v(rp_b) + v(rn_b)) / v(vddd) - 1")
L("let cmp_clk_n = v(cmp_clk) / v(vddd)")
L("let clk_n = v(clk) / v(vddd)")
L("let p2_n = v(xpg.p2) / v(vddd)")
L("let slow_n = v(xpg.p2e_slow) / v(vddd)")
L("let decision_n = v(xpg.decision) / v(vddd)")
L("")
L("* BREAK BEFORE MAKE")
L("* Minimum and maximum are written with abs, since < and > redirect in control lines.")
L("* Off is the later of the gate falling and its complement rising through half of vddd; on is the earlier.")
L("let bbm = 1")
for a, b, t0 in pairs:
    L(f"meas tran a_n when {a}_n=0.5 fall=1 td={t0:g}n")
    L(f"meas tran a_b when {a}_bn=0.5 rise=1 td={t0:g}n")
    if b == "cmp_clk":
        L(f"meas tran b_n when cmp_clk_n=0.5 rise=1 td={t0:g}n")
        L("let b_b = b_n")
    else:
        L(f"meas tran b_n when {b}_n=0.5 rise=1 td={t0:g}n")
        L(f"meas tran b_b when {b}_bn=0.5 fall=1 td={t0:g}n")
    L(f"let margin = {low('b_n', 'b_b')} - {high('a_n', 'a_b')}")
    L(f"echo \"* {a} -> {b} at {t0 + 2:g} ns: $&margin\"")
    L(f"let bbm = {low('margin', 'bbm')}")
L("")
L("* CH SAMPLES BEFORE THE REFERENCE SELECT MOVES")
L("let ch_ref = 1")
for n, cycle in enumerate(CYCLES):
    if 1 <= cycle <= 14 and CYCLES[n + 1] != cycle:
        t0 = rise(n + 1) - 2
        L(f"meas tran t_htv when htv_n=0.5 fall=1 td={t0:g}n")
        L(f"meas tran t_ref when ref_n=0.5 fall=1 td={t0:g}n")
        L(f"meas tran t_dec when decision_n=0.5 cross=1 td={t0:g}n")
        L(f"let margin = {low('t_ref', 't_dec')} - t_htv")
        L(f"let ch_ref = {low('margin', 'ch_ref')}")
L("")
L("* PHASE TIMES")
L("* P starts when the last of its switches has closed (reference, cfo, con from P2 on, and c2) and ends")
L("* when htv starts to open.")
L("let cmp_p1 = 1")
L("let cmp_p2 = 1")
L("let gap2 = 0")
L("let plen = 0")
L("let pwin = 1")
for n in range(2, len(CYCLES) - 1):
    r, f = rise(n), fall(n)
    L(f"meas tran t_cmp when cmp_clk_n=0.5 rise=1 td={r - 2:g}n")
    L(f"meas tran t_p1 when c1_n=0.5 rise=1 td={r - 2:g}n")
    L(f"meas tran t_p2f when c2_n=0.5 fall=1 td={r - 2:g}n")
    L("let x = t_p1 - t_cmp")
    L(f"let cmp_p1 = {low('x', 'cmp_p1')}")
    L("let x = t_p2f - t_cmp")
    L(f"let cmp_p2 = {low('x', 'cmp_p2')}")
    L(f"meas tran t_p1f when c1_n=0.5 fall=1 td={f - 2:g}n")
    L(f"meas tran t_p2 when c2_n=0.5 rise=1 td={f - 2:g}n")
    L("let x = t_p2 - t_p1f")
    L(f"let gap2 = {high('x', 'gap2')}")
    L(f"meas tran t_p2f when c2_n=0.5 fall=1 td={f + 2:g}n")
    L("let x = t_p2f - t_p2")
    L(f"let plen = {high('x', 'plen')}")
    if 1 <= CYCLES[n] <= 14:
        L(f"meas tran on_n when ref_n=0.5 rise=1 td={f - 2:g}n")
        L(f"meas tran on_b when ref_bn=0.5 fall=1 td={f - 2:g}n")
        L(f"let start = {high('on_n', 'on_b')}")
        closing = ["cfo"] + (["con"] if CYCLES[n] >= 2 else [])
        for name in closing:
            L(f"meas tran on_n when {name}_n=0.5 rise=1 td={f - 2:g}n")
            L(f"meas tran on_b when {name}_bn=0.5 fall=1 td={f - 2:g}n")
            L(f"let x = {high('on_n', 'on_b')}")
            L(f"let start = {high('x', 'start')}")
        L(f"let start = {high('t_p2', 'start')}")
        L(f"meas tran off_n when htv_n=0.5 fall=1 td={rise(n + 1) - 2:g}n")
        L(f"meas tran off_b when htv_bn=0.5 rise=1 td={rise(n + 1) - 2:g}n")
        L(f"let x = {low('off_n', 'off_b')} - start")
        L(f"echo \"* amplify window from {f:g} ns: $&x\"")
        L(f"let pwin = {low('x', 'pwin')}")
L("")
L("* CON HELD FROM T INTO T HELD")
L(f"meas tran con_low min con_n from={fall(2) + 20:g}n to={fall(3) + 20:g}n")
L("")
L("* CROSSINGS OF PHI2 UNDER THE DISTURBANCE")
L("let samples = length(time)")
L(f"let inside = (time gt {noise_start:g}n) * (time lt {noise_stop:g}n)")
L("let inside = inside[1,samples-1]")
for name, vector in [("phi2_crossings", "p2_n"), ("schmitt_crossings", "slow_n")]:
    L(f"let level = {vector} gt 0.5")
    L("let flips = abs(level[1,samples-1] - level[0,samples-2]) * inside")
    L(f"let {name} = mean(flips) * length(flips)")
L("")
L("* SWITCHES AFTER RST_N WITH THE CLOCK STOPPED")
L("* Highest control, in volts, before and after rst_n falls; c1 and c2 follow the stopped clock and are left out.")
switches = [n for n in CONTROLS if n not in ("c1", "c2")]
L("let closed = v(smp)")
for n in switches[1:]:
    L(f"let closed = {high('closed', f'v({n})')}")
L(f"meas tran rst_before_v min closed from={rst_fall - 50:g}n to={rst_fall - 5:g}n")
L(f"meas tran rst_after_v max closed from={rst_fall + 20:g}n to={stop:g}n")
L("let rst_switches_open = (rst_before_v gt 0.9 * v(vddd)[0]) * (rst_after_v lt 0.1 * v(vddd)[0])")
L("")
L("* EDGE TIMES")
L("* First rise and fall of each control within 60 ns of a clock edge, from the clock pin's mid-rail crossing.")
marks = [(2, "cycle 0"), (3, "cycle 1"), (4, "cycle 2"), (6, "cycle 15"), (7, "cycle 0 estimation")]
for n, label in marks:
    for edge, t0 in [("rise", rise(n)), ("fall", fall(n))]:
        L(f"meas tran t_clk when clk_n=0.5 {edge}=1 td={t0 - 2:g}n")
        L(f"let inside = (time gt t_clk) * (time lt t_clk + 60n)")
        L("let inside = inside[1,samples-1]")
        L("let stamps = time[1,samples-1] - t_clk")
        for name in CONTROLS + ["cmp_clk"]:
            L(f"let level = (v({name}) / v(vddd)) gt 0.5")
            L("let up = (level[1,samples-1] gt level[0,samples-2]) * inside")
            L("let down = (level[1,samples-1] lt level[0,samples-2]) * inside")
            L("let t_up = vecmin(stamps * up + 1 - up) * 1e9")
            L("let t_down = vecmin(stamps * down + 1 - down) * 1e9")
            L("if t_up lt 1e8")
            L(f"echo \"* edge {name} rises $&t_up ns after the clock {edge} of {label}\"")
            L("end")
            L("if t_down lt 1e8")
            L(f"echo \"* edge {name} falls $&t_down ns after the clock {edge} of {label}\"")
            L("end")
L("")
L("let ch_to_ref_ns = ch_ref * 1e9")
L("let cmp_to_phi1_ns = cmp_p1 * 1e9")
L("let cmp_to_p2_fall_ns = cmp_p2 * 1e9")
L("let gap_phi2_ns = gap2 * 1e9")
L("let p_len_ns = plen * 1e9")
L("let p_window_ns = pwin * 1e9")
L("let bbm_ns = bbm * 1e9")
L("let con_held_min = con_low")
for name in ["bbm_ns", "cmp_to_phi1_ns", "cmp_to_p2_fall_ns", "gap_phi2_ns", "p_window_ns", "p_len_ns", "ch_to_ref_ns",
             "con_held_min", "phi2_crossings", "schmitt_crossings", "rst_switches_open"]:
    L(f"echo \"{name} = $&{name}\"")
L(".endc")
L(".end")
open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "phase_order.sp"), "w").write("\n".join(lines) + "\n")
print(len(pairs), "pairs")
