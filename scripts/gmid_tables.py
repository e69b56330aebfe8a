#!/usr/bin/env python3
"""Write gm/ID and gate-delay tables for the sky130 devices that WIMBEX uses."""
import argparse
import csv
import multiprocessing
import os
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")
STDCELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

CORNERS = {"tt": (1.8, 27), "ss": (1.7, -20), "ff": (1.9, 85)}
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}
WIDTH = 10.0
VDS = 0.6
DELAY_CELLS = ["inv_1", "inv_4", "buf_2", "buf_8", "clkdlybuf4s50_1", "clkdlybuf4s25_1", "dlymetal6s6s_1"]

# Own gates of the phase generator. Long-L nfets are slowest at ss 85 C and fastest at ff -20 C, so their rows
# also cover those two points.
OWN_CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.7, -20), "ff": ("ff", 1.9, 85),
               "ss_85": ("ss", 1.7, 85), "ff_-20": ("ff", 1.9, -20)}
# name: (nfet width, nfet length, nfets in series, pfet width, load)
# A slow-fall stage has a minimum pfet and a long nfet stack, and its load is the inverter that buffers it.
OWN_GATES = {
    "inv_n0.65_p2": (0.65, 0.15, 1, 2.0, "30f"),
    "inv_n1.3_p2.6": (1.3, 0.15, 1, 2.6, "45f"),
    "inv_n3_p7": (3.0, 0.15, 1, 7.0, "80f"),
    "inv_n4_p7": (4.0, 0.15, 1, 7.0, "90f"),
    "slow_l5.5x2": (0.42, 5.5, 2, 0.42, "inv_n1.5_p3"),
    "slow_l5.5": (0.42, 5.5, 1, 0.42, "inv_n1.5_p3"),
    "slow_l6": (0.42, 6.0, 1, 0.42, "inv_n1.5_p3"),
    "slow_l8": (0.42, 8.0, 1, 0.42, "inv_n0.65_p1.3"),
    "slow_l8x3": (0.42, 8.0, 3, 0.42, "inv_n0.65_p1.3"),
    "slow_l8x2": (0.42, 8.0, 2, 0.42, "inv_n1_p2"),
}


def run_deck(text, folder):
    # The kit's own start-up sets the hsa compatibility mode, and a deck run without it is not the kit's model.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def gmid_rows(corner, device, polarity, length, folder):
    vdd, temp = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    body = "0" if polarity == "n" else "vb"
    deck = f"""* gm/ID sweep
.lib "{LIB}" {corner}
.temp {temp}
.option savecurrents
vb vb 0 {vdd}
vs s 0 {0 if polarity == 'n' else vdd}
vg g 0 0
vd d 0 {sign * VDS + (0 if polarity == 'n' else vdd)}
XM d g s {body} sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}
.control
set num_threads=1
let vstart = {0 if polarity == 'n' else vdd}
let points = 0
foreach step 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.20
  alter vg = {'$step' if polarity == 'n' else f'{vdd} - $step'}
  op
  echo "row $step $&@m.xm.msky130_fd_pr__{device}[id] $&@m.xm.msky130_fd_pr__{device}[gm] $&@m.xm.msky130_fd_pr__{device}[gds] $&@m.xm.msky130_fd_pr__{device}[cgg] $&@m.xm.msky130_fd_pr__{device}[vth]"
end
.endc
.end
"""
    rows = []
    for line in run_deck(deck, folder).splitlines():
        if line.startswith("row "):
            vgs, drain, gm, gds, cgg, vth = (float(value) for value in line.split()[1:])
            drain = abs(drain)
            if drain <= 0 or gm <= 0:
                continue
            rows.append({
                "corner": corner, "device": device, "l_um": length, "vgs": vgs,
                "vth": round(abs(vth), 4),
                "id_per_um": drain / WIDTH, "gm_id": gm / drain, "gm_gds": gm / gds,
                "ft_hz": gm / (2 * 3.14159265 * cgg) if cgg > 0 else 0.0,
            })
    if not rows:
        raise RuntimeError(f"no operating points for {device} l={length} at {corner}")
    return rows


def measure_delay(corner, cell, load, preamble, vdd, width_ns, stop_ns, body, folder):
    """Input-to-output delays of one gate for a rising and a falling input, as a table row."""
    deck = f"""* delay of {cell} into {load}
{preamble}
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 100p 100p {width_ns}n {2 * width_ns}n)
{body}
.control
set num_threads=1
tran 5p {stop_ns}n
meas tran tdrise trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} cross=1
meas tran tdfall trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} cross=2
echo "row $&tdrise $&tdfall"
.endc
.end
"""
    for line in run_deck(deck, folder).splitlines():
        if line.startswith("row "):
            rise, fall = (float(value) for value in line.split()[1:])
            return {"corner": corner, "cell": cell, "load": load, "delay_a_rise_ns": rise * 1e9, "delay_a_fall_ns": fall * 1e9}
    raise RuntimeError(f"no delay for {cell} at {corner}")


def delay_rows(corner, cell, folder):
    vdd, temp = CORNERS[corner]
    load = "10f"
    preamble = f'.lib "{LIB}" {corner}\n.include "{STDCELLS}"\n.temp {temp}'
    body = f"X1 a 0 0 vdd vdd y sky130_fd_sc_hd__{cell}\ncl y 0 {load}"
    return measure_delay(corner, cell, load, preamble, vdd, 5, 12, body, folder)


def mos(name, kind, drain, gate, source, width, length):
    body = "0" if kind == "n" else "vdd"
    area, perimeter = width * 0.29, 2 * width + 0.58
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def own_rows(corner, gate, folder):
    process, vdd, temp = OWN_CORNERS[corner]
    n_width, n_length, stack, p_width, load = OWN_GATES[gate]
    devices = [mos("p", "p", "y", "a", "vdd", p_width, 0.15)]
    node = "y"
    for index in range(stack):
        below = "0" if index == stack - 1 else f"s{index}"
        devices.append(mos(f"n{index}", "n", node, "a", below, n_width, n_length))
        node = below
    if load.startswith("inv"):
        load_n, load_p = (float(part[1:]) for part in load.split("_")[1:])
        devices += [mos("ln", "n", "z", "y", "0", load_n, 0.15), mos("lp", "p", "z", "y", "vdd", load_p, 0.15), "cz z 0 10f"]
    else:
        devices.append(f"cl y 0 {load}")
    preamble = f'.lib "{LIB}" {process}\n.temp {temp}'
    return measure_delay(corner, gate, load, preamble, vdd, 60, 125, "\n".join(devices), folder)


def in_folder(function, *args):
    with tempfile.TemporaryDirectory() as folder:
        return function(*args, folder)


def write(path, rows, header):
    with open(path, "w", newline="") as handle:
        handle.write(header)
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    header = f"# Generated by scripts/gmid_tables.py from {LIB}; do not edit.\n"
    sweeps = [(corner, device, polarity, length) for corner in CORNERS
              for device, (polarity, lengths) in DEVICES.items() for length in lengths]
    with multiprocessing.Pool(args.jobs) as pool:
        gmid = [row for rows in pool.starmap(in_folder, [(gmid_rows, *sweep) for sweep in sweeps]) for row in rows]
        delays = pool.starmap(in_folder, [(delay_rows, corner, cell) for corner in CORNERS for cell in DELAY_CELLS])
        delays += pool.starmap(in_folder, [(own_rows, corner, gate) for corner in OWN_CORNERS for gate in OWN_GATES])
    write(os.path.join(args.out, "gmid.csv"), gmid, header)
    write(os.path.join(args.out, "delay.csv"), delays, header)


if __name__ == "__main__":
    main()
