import os

CONTROLS = ["smp", "scm", "stv", "con", "cso", "cfo", "rp", "rn", "htv", "hts", "ors", "c1", "c2", "pre"]

# NETWORKS
# Each network lists the array switches that are closed in its phase, as the phase generator drives them.
NETWORKS = [
    ("t", "T network in phi2, Cs and Cf flipped around, Ch from the output to vcm",
     {"con", "cso", "cfo", "htv", "c2"}),
    ("th", "T held through phi1 of cycle 1, CMFB refresh capacitors on the outputs",
     {"con", "cso", "cfo", "htv", "c1"}),
    ("h", "H network in phi1, Ch closes the loop, Cs and Cf from the output to vcm",
     {"hts", "stv", "cso", "cfo", "c1"}),
    ("p", "P network in phi2, Cf closes the loop, Cs to the reference, Ch from the output to vcm",
     {"con", "cfo", "rp", "htv", "c2"}),
    ("tx", "T network with Ch open while the comparator fires",
     {"con", "cso", "cfo", "c2"}),
    ("px", "P network with Ch open while the comparator fires",
     {"con", "cfo", "rp", "c2"}),
]

# Networks whose differential loop gain is written for the datasheet plot
WRITTEN = ("t", "h", "p")


def network(name, label, closed):
    high, low = f"hi_{name}", f"lo_{name}"
    pins = []
    for control in CONTROLS:
        on = control in closed
        pins += [high if on else low, low if on else high]
    lines = [f"* {label.upper()}",
             f"Rhi_{name} vddd {high} 50",
             f"Rlo_{name} vss {low} 50",
             f"Xbias_{name} en ibias_{name} vdda vss bias",
             f"Vdd_{name} vdda vdda_{name} 0",
             f"Xota_{name} sumn_{name} sump_{name} op_{name} on_{name} vcm cmg_{name} vref_{name} en ibias_{name}"
             f" vdda_{name} vss ota",
             f"Xarray_{name} vcm vcm vrefp vrefn vcm xp_{name} xn_{name} sump_{name} sumn_{name} cmfb_{name}"
             f" vref_{name}",
             "+ " + " ".join(pins[:22]),
             "+ " + " ".join(pins[22:]) + " vdda vss mdac_array",
             f"Xcmp_{name} xp_{name} xn_{name} cmpclk q_{name} qb_{name} vdda vss comparator",
             f"Vinjp_{name} xp_{name} op_{name} dc 0 ac 0",
             f"Vinjn_{name} xn_{name} on_{name} dc 0 ac 0",
             f"Iinjp_{name} 0 xp_{name} dc 0 ac 0",
             f"Iinjn_{name} 0 xn_{name} dc 0 ac 0",
             f"Vcmprobe_{name} cmg_{name} cmfb_{name} dc 0 ac 0",
             f"Icm_{name} 0 cmg_{name} dc 0 ac 0",
             f"Lcm_{name} cmforce cmfb_{name} 1e9",
             f"Lfbp_{name} xp_{name} sump_{name} 1e9",
             f"Lfbn_{name} xn_{name} sumn_{name} 1e9"]
    return lines


TITLE = ["OTA differential and common-mode loop gain in the T, T-held, H, P and comparator-time networks",
         "* Written by scripts/make_ota_loop.py. Edit the script, not this deck.",
         ""]
SURROUNDINGS = ["* SUPPLIES AND REFERENCES",
                "Vdda vdda 0 {vdd}",
                "Vddd vddd 0 {vddd}",
                "Vvcm vcm_src 0 0.9",
                "Rvcm vcm_src vcm 50",
                "Cvcm vcm 0 100n",
                "Vvrp vrefp_src 0 1.225",
                "Rvrp vrefp_src vrefp 50",
                "Cvrp vrefp 0 100n",
                "Vvrn vrefn_src 0 0.575",
                "Rvrn vrefn_src vrefn 50",
                "Cvrn vrefn 0 100n",
                "Vvss vss 0 0",
                "",
                "* ENABLE AND COMPARATOR CLOCK",
                "Ren vddd en 50",
                "Rcmpclk vss cmpclk 50",
                "",
                "* DC PATHS",
                "* The CMFB sense node has no DC path. A 1 GH tee from cmforce sets it where the refresh leaves it",
                "* in steady state (sense node = output common mode - vcm + CMFB reference) and is open above 1 Hz.",
                "* Each summing node reaches DC through a 1 GH tee from its output, which stands for the charge",
                "* the reset leaves. Ch's top plate in tx and px rests on the leakage of its open switches.",
                "Vcmforce cmforce 0 0.7",
                ""]
PROBES = ["* PROBES",
          "* Differential loop: zero-volt sources in series between the OTA and array outputs, current injected",
          "* on the array side. Common-mode loop: a zero-volt source between the array's cmfb pin and the OTA's",
          "* cmg pin, current injected at cmg. Both are read by Tian's double injection.",
          ""]

# CMFB OPERATING POINT
# cmforce is bisected until the sense node of network t sits where the refresh leaves it.
CMFB_POINT = ["* CMFB OPERATING POINT",
              "let low = 0.2",
              "let high = 1.3",
              "repeat 22",
              "let middle = (low+high)/2",
              "alter vcmforce dc = $&middle",
              "op",
              "if v(cmfb_t) > (v(xp_t)+v(xn_t))/2 - v(vcm) + v(vref_t)",
              "let high = middle",
              "else",
              "let low = middle",
              "end",
              "end",
              "alter vcmforce dc = $&middle",
              "op"]


def loop_deck():
    deck = TITLE + SURROUNDINGS + PROBES
    for name, label, closed in NETWORKS:
        deck += network(name, label, closed) + [""]

    names = [name for name, _, _ in NETWORKS]
    control = [".control", "set num_threads=1", "save all", ""] + CMFB_POINT
    control += ["let ota_idd_ua = i(vdd_t)*1e6",
                "print ota_idd_ua",
                "",
                "* INJECTIONS"]
    runs = [[("vinjp", False), ("vinjn", True)], [("iinjp", False), ("iinjn", True)],
            [("vcmprobe", False)], [("icm", False)]]
    for index, run in enumerate(runs):
        for source, inverted in run:
            for name in names:
                control.append(f"alter {source}_{name} acmag = 1")
                if inverted:
                    control.append(f"alter {source}_{name} acphase = 180")
        control += ["ac dec 40 10k 1g", f"set run{index + 1} = $curplot"]
        for source, _ in run:
            control += [f"alter {source}_{name} acmag = 0" for name in names]

    control += ["", "* LOOP GAINS", "set wr_singlescale", "set wr_vecnames"]
    for name in names:
        control += [
            f"let tv = -({{$run1}}.v(op_{name})-{{$run1}}.v(on_{name}))/({{$run1}}.v(xp_{name})-{{$run1}}.v(xn_{name}))",
            f"let id = ({{$run2}}.i(vinjp_{name})-{{$run2}}.i(vinjn_{name}))/2",
            "let ti = id/(1-id)",
            "let tdm = (tv*ti-1)/(tv+ti+2)",
            "let dm_db = db(tdm)",
            "let dm_ph = 180/pi*cph(tdm)",
            "meas ac dm_ugf when dm_db=0 fall=last",
            "meas ac dm_phase find dm_ph at=dm_ugf",
            "let dm_pm_deg = 180+dm_phase",
            "let dm_ugf_mhz = dm_ugf/1e6",
            f"let tv = -{{$run3}}.v(cmfb_{name})/{{$run3}}.v(cmg_{name})",
            f"let id = {{$run4}}.i(vcmprobe_{name})",
            "let ti = id/(1-id)",
            "let tcm = (tv*ti-1)/(tv+ti+2)",
            "let cm_db = db(tcm)",
            "let cm_ph = 180/pi*cph(tcm)",
            "meas ac cm_ugf when cm_db=0 fall=last",
            "meas ac cm_phase find cm_ph at=cm_ugf",
            "let cm_pm_deg = 180+cm_phase",
            "let cm_ugf_mhz = cm_ugf/1e6",
            f"echo \"network {name}\"",
            "print dm_pm_deg cm_pm_deg dm_ugf_mhz cm_ugf_mhz",
        ]
        if name in WRITTEN:
            control.append(f"wrdata loop_{name}.txt dm_db dm_ph")
    return deck + control + [".endc", ".end"]


if __name__ == "__main__":
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "ota_loop.sp")
    with open(path, "w") as deck_file:
        deck_file.write("\n".join(loop_deck()) + "\n")
