#!/usr/bin/env python3
import concurrent.futures
import os
import subprocess
import sys

from adc_dc import CYCLES, PERIOD_NS, ROOT, STEP_NS, build_sequencer, deck, edge, pwl, simulate, steps
from model_blocks import STDCELLS
from wimbex_host import FULL_SCALE_V, LSB_V, code, reconstruct

INPUT_V = 0.55
CONVERSIONS = 3
LEVELS = ("high", "low")
CMFB = "xwimbex.xcore.cmfb"

# Nominal beta and the ideal gain that goes with it. Both records of a pair come from one input, so their
# difference needs no estimation run.
BETA = 1.8
GAIN = (BETA - 1) * FULL_SCALE_V / 2 / LSB_V

# pre falls on edge 4. The refresh runs for four idle periods, the clock stops after edge 8 and comes back
# for edge 12, which takes start. Every edge after the stop keeps its place in adc_dc's grid.
STOP_EDGE = 8
RESTART_EDGE = 12
SWITCH_CLOSE_NS = 200.0
SWITCH_OPEN_NS = 1200.0

# In the leakage run pre falls on edge 2 and the clock stops after edge 6, four refresh periods later.
LEAK_PRE_EDGE = 2
LEAK_STOP_EDGE = 6
LEAK_MS = 100.0
LEAK_MAX_STEP_NS = 20000.0


# STOPPED CLOCK
def stop_time(level, stop_edge):
    """End of the last clock edge before the stop."""
    return edge(stop_edge) + (0.5 if level == "high" else PERIOD_NS / 2 + 0.5)


def clock_changes(level, last_edge, vddd):
    stop = stop_time(level, STOP_EDGE)
    restart = edge(RESTART_EDGE) - (PERIOD_NS / 2 + 0.5 if level == "high" else 0.5)
    changes = []
    for index in range(last_edge + 1):
        changes += [(edge(index) - 0.5, vddd), (edge(index) + PERIOD_NS / 2 - 0.5, 0)]
    return [(time, value) for time, value in changes if not stop < time < restart]


# LEAKAGE RUN
def leak_logic(level, vddd):
    """PWL points of c1, c2, the comparator clock and pre for the idle periods and the stopped clock."""
    c1, c2, cmp_clk = [], [], []
    for index in range(LEAK_STOP_EDGE + 1):
        c2 += [(edge(index) + 20.0, 0)]
        c1 += [(edge(index) + 25.0, vddd)]
        if index >= LEAK_PRE_EDGE:
            cmp_clk += [(edge(index) + 6.0, vddd)]
        if level == "low" or index < LEAK_STOP_EDGE:
            c1 += [(edge(index) + PERIOD_NS / 2 + 0.5, 0)]
            c2 += [(edge(index) + PERIOD_NS / 2 + 2.5, vddd)]
            cmp_clk += [(edge(index) + PERIOD_NS / 2 + 3.0, 0)]
    pre = [(edge(LEAK_PRE_EDGE) + 1.0, 0)]
    return {"c1": steps(0, c1), "c2": steps(vddd, c2), "cmp_clk": steps(0, cmp_clk), "pre_a": steps(vddd, pre)}


def driver(name, points, size):
    logic = f"{name}_logic"
    lines = [f"V{name} {logic} 0 pwl({pwl(points)})",
             f"Xd_{name} {logic} vss vss vddd vddd {name} sky130_fd_sc_hd__buf_{size}",
             f"Cw_{name} {name} vss 10f"]
    if name != "cmp_clk":
        complement = "pre_ab" if name == "pre_a" else f"{name}_b"
        lines += [f"Xd_{complement} {logic} vss vss vddd vddd {complement} sky130_fd_sc_hd__inv_{size}",
                  f"Cw_{complement} {complement} vss 10f"]
    return lines


def leak_deck(level, vddd, header, netlist):
    logic = leak_logic(level, vddd)
    idle = {name: [(0.0, vddd)] for name in ("stv", "cso", "cfo", "htv", "ors")}
    idle.update({name: [(0.0, 0)] for name in ("smp", "scm", "con", "rp", "rn", "hts")})
    drivers = []
    for name, points in idle.items():
        drivers += driver(name, points, 2)
    for name in ("c1", "c2", "pre_a"):
        drivers += driver(name, logic[name], 4)
    drivers += driver("cmp_clk", logic["cmp_clk"], 2)
    stop = stop_time(level, LEAK_STOP_EDGE) + 100.0
    reads = {"refreshed": stop, "after_1ms": stop + 1e6, "after_10ms": stop + 1e7, "drifted": stop + LEAK_MS * 1e6}
    measures = [f"meas tran {name} find v(xcore.cmfb) at={time:.1f}n" for name, time in reads.items()]
    measures += [f"meas tran reference find v(xcore.vref) at={stop:.1f}n"]
    echoes = [f'echo "leak {name} $&{name}"' for name in list(reads) + ["reference"]]
    newline = "\n"
    return f"""* wimbex idle_drift leakage with the clock stopped {level}
.include {header}
.include {netlist}
.include {STDCELLS}
.include {ROOT}/cells/mdac_core.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vss vss 0 0
Vrefp_src refp_src 0 1.225
Rrefp refp_src vrefp 50
Crefp vrefp 0 100n
Vrefn_src refn_src 0 0.575
Rrefn refn_src vrefn 50
Crefn vrefn 0 100n
Vcm_src cm_src 0 0.9
Rcm cm_src vcm 50
Ccm vcm 0 100n

* INPUT THROUGH 1 KOHM PER SIDE
Vinp_src inp_src 0 {0.9 + INPUT_V / 2}
Rinp inp_src inp 1k
Vinn_src inn_src 0 {0.9 - INPUT_V / 2}
Rinn inn_src inn 1k

* BIAS, ENABLED FROM THE START
Ven en_src 0 {{vddd}}
Ren en_src en 50
Xbias en ibias vdda vss bias
Cw_ibias ibias vss 20f

* CORE
Xcore inp inn vrefp vrefn vcm outp outn
+ smp smp_b scm scm_b stv stv_b con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b
+ htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre_a pre_ab en ibias vdda vss mdac_core

* COMPARATOR AND ITS LOAD
Xcmp outp outn cmp_clk cmp_q cmp_qb vdda vss comparator
Xselect cmp_q vss vss vss vss vddd vddd selected sky130_fd_sc_hd__mux2_1
Cw_cmp_q cmp_q vss 10f
Cw_cmp_qb cmp_qb vss 10f

.option klu reltol=1e-4

* SWITCH DRIVERS
* Idle closes stv, cso, cfo, htv and ors in both phases. They are held closed through the non-overlap gaps
* of a few ns, which the leakage over 100 ms does not see.
{newline.join(drivers)}

.control
set num_threads=1
save v(xcore.cmfb) v(xcore.vref)
tran {STEP_NS}n {reads["drifted"] + 1000.0:.1f}n 0 {LEAK_MAX_STEP_NS:.0f}n
{newline.join(measures)}
{newline.join(echoes)}
.endc
.end
"""


def run_leak(level, folder, vddd, header, netlist):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"leak_{level}.sp")
    with open(path, "w") as handle:
        handle.write(leak_deck(level, vddd, header, netlist))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"leak_{level}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"leak_{level}: simulation failed, see {folder}/leak_{level}.log")
    return tagged(result.stdout, "leak", f"leak_{level}", ["refreshed", "after_1ms", "after_10ms", "drifted",
                                                            "reference"])


def tagged(text, tag, name, keys):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag:
            values[words[1]] = float(words[2])
    missing = [key for key in keys if key not in values]
    if missing:
        raise RuntimeError(f"{name}: no {', '.join(missing)} in the log")
    return values


# CONVERSION RUN
def conversion_deck(level, plan, drifted, vddd, header, netlist, vvp):
    text = deck(f"idle_{level}", plan, False, vddd, header, netlist, vvp)
    stop = stop_time(level, STOP_EDGE)
    close, opened = stop + SWITCH_CLOSE_NS, stop + SWITCH_OPEN_NS
    last_edge = plan[-1][1] + CYCLES + 1
    clock = steps(0, clock_changes(level, last_edge, vddd))
    switch = f"""* DRIFTED CMFB CHARGE
* While the clock is stopped a bench switch sets the CMFB node to the voltage that 100 ms of leakage leaves,
* and opens 1 us before the clock restarts. The open switch injects no charge and leaks about 1 fA.
Vdrift drift_src 0 {drifted:.6f}
Rdrift drift_src drift 10k
Sdrift drift {CMFB} drift_gate 0 bench_switch
Vdrift_gate drift_gate 0 pwl({pwl(steps(0, [(close, 1), (opened, 0)]))})
.model bench_switch sw vt=0.5 vh=0.2 ron=1k roff=1e15

.control"""
    trace = [(index, edge(index) - 10.0) for index in range(RESTART_EDGE, last_edge)]
    measures = [f"meas tran refreshed find v({CMFB}) at={stop + 100.0:.1f}n",
                f"meas tran imposed find v({CMFB}) at={opened + 100.0:.1f}n",
                f"let cm = (v(xwimbex.outp) + v(xwimbex.outn)) / 2",
                'echo "drift refreshed $&refreshed"',
                'echo "drift imposed $&imposed"']
    for index, time in trace:
        measures += [f"meas tran cmfb_{index} find v({CMFB}) at={time:.1f}n",
                     f"meas tran cm_{index} find cm at={time:.1f}n",
                     f'echo "trace {index} $&cmfb_{index} $&cm_{index}"']
    edits = [
        (f"* wimbex adc_dc idle_{level}\n", f"* wimbex idle_drift conversions after the clock stopped {level}\n"),
        ("\n".join(line for line in text.splitlines() if line.startswith("Vclk ")) + "\n",
         f"Vclk clk_src 0 pwl({pwl(clock)})\n"),
        ("\n.control", "\n" + switch),
        ("set num_threads=1\n", f"set num_threads=1\nsave v({CMFB}) v(xwimbex.outp) v(xwimbex.outn)\n"),
        ("\n.endc", "\n" + "\n".join(measures) + "\n.endc"),
    ]
    for old, new in edits:
        if text.count(old) != 1:
            raise RuntimeError(f"idle_{level}: the adc_dc deck no longer has exactly one {old.strip()!r}")
        text = text.replace(old, new)
    return text


def run_level(level, folder, vddd, header, netlist, vvp):
    leak = run_leak(level, os.path.join(folder, level), vddd, header, netlist)
    plan = [((f"idle{index}", INPUT_V, 0, 0), RESTART_EDGE + 1 + CYCLES * index) for index in range(CONVERSIONS)]
    labels = [conversion[0] for conversion, _ in plan]
    name = f"idle_{level}"
    run_folder = os.path.join(folder, level)
    text = conversion_deck(level, plan, leak["drifted"], vddd, header, netlist, vvp)
    records = simulate((name, run_folder, text, labels, vddd))
    with open(os.path.join(run_folder, f"{name}.log")) as handle:
        log = handle.read()
    drift = tagged(log, "drift", name, ["refreshed", "imposed"])
    trace = [line.split()[1:] for line in log.splitlines() if line.startswith("trace ")]
    return leak, drift, trace, [records[label][0] for label in labels]


def main():
    header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    vvp = build_sequencer(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
        runs = dict(zip(LEVELS, pool.map(lambda level: run_level(level, folder, vddd, header, netlist, vvp),
                                         LEVELS)))

    shifts = {}
    for level, (leak, drift, trace, records) in runs.items():
        xs = [reconstruct(record, BETA) for record in records]
        for index, (record, x) in enumerate(zip(records, xs)):
            print(f"# {level} conversion {index} record {record} code {code(x, GAIN)} "
                  f"from last {GAIN * (x - xs[-1]):+.3f} LSB")
        print(f"# {level} leakage run: refreshed {leak['refreshed']:.4f} V, after 1 ms {leak['after_1ms']:.4f} V, "
              f"10 ms {leak['after_10ms']:.4f} V, {LEAK_MS:.0f} ms {leak['drifted']:.4f} V, "
              f"vref {leak['reference']:.4f} V")
        print(f"# {level} conversion run: refreshed {drift['refreshed']:.4f} V, imposed {drift['imposed']:.4f} V")
        for index, cmfb, cm in trace:
            print(f"# {level} edge {index}: cmfb {float(cmfb):.4f} V, output common mode {float(cm):.4f} V")
        shifts[level] = abs(GAIN * (xs[0] - xs[-1]))
        print(f"refreshed_{level}_v = {drift['refreshed']:.4f}")
        print(f"drifted_{level}_v = {leak['drifted']:.4f}")
        print(f"shift_{level}_lsb = {shifts[level]:.4f}")
    print(f"shift_lsb = {max(shifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
