#!/usr/bin/env python3
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "fold" / "core_settle_fold.sp"
WINDOW_NS = 300
REST_NS = 2900


# CASCODE FINGERS
# The extracted OTA renumbers its devices, so the fingers of each output branch are found by their drain and
# gate nets (build/extracted/ota.spice, from `signoff extract signoff/mdac_core.toml ota`).
def fingers(text, drain, gate):
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[1] == drain and words[2] == gate:
            kind = "pfet_01v8" if "pfet" in line else "nfet_01v8"
            names.append(f"@m.xcore.xota.{words[0].lower()}.msky130_fd_pr__{kind}[id]")
    return names


def main():
    source = ROOT / ("cells/ota.spice" if "--schematic" in sys.argv else "build/extracted/ota.spice")
    text = source.read_text()
    branches = {"branch_p": fingers(text, "outp", "vbpc"), "branch_n": fingers(text, "outn", "vbpc"),
                "sink_p": fingers(text, "outp", "vbnc"), "sink_n": fingers(text, "outn", "vbnc")}
    if any(len(names) != 8 for names in branches.values()):
        sys.exit(f"make_fold_deck: expected eight cascode fingers a branch in {source}, found "
                 + ", ".join(f"{name} {len(names)}" for name, names in branches.items()))

    nodes = "v(xcore.xota.foldp) v(xcore.xota.foldn) v(xcore.xota.vbpc)"
    deck = (ROOT / "benches" / "core_settle.sp").read_text()
    saved = "save v(outp) v(outn) v(c2) v(vddd)"
    if saved not in deck:
        sys.exit("make_fold_deck: core_settle no longer saves the line this script extends")
    deck = deck.replace(saved, f"{saved} {nodes} " + " ".join(name for names in branches.values() for name in names))

    lines = ["* FOLDING NODES AND OUTPUT BRANCHES IN P1",
             "let start = t_amp",
             f"let end = t_amp + {WINDOW_NS}n"]
    for name, names in branches.items():
        lines.append(f"let {name} = ({' + '.join(names)}) * 1e6")
    for side in "pn":
        lines += [f"meas tran fold{side}_min min v(xcore.xota.fold{side}) from=$&start to=$&end",
                  f"meas tran fold{side}_rest find v(xcore.xota.fold{side}) at={REST_NS}n",
                  f"meas tran branch_{side}_min min branch_{side} from=$&start to=$&end",
                  f"meas tran branch_{side}_rest find branch_{side} at={REST_NS}n",
                  f"meas tran sink_{side}_min min sink_{side} from=$&start to=$&end",
                  f"let low_{side} = v(xcore.xota.fold{side}) lt 1.2",
                  f"meas tran low_{side}_s integ low_{side} from=$&start to=$&end",
                  f"let low_{side}_ns = low_{side}_s * 1e9"]
    lines.append(f"meas tran vbpc_amp avg v(xcore.xota.vbpc) from=$&start to=$&end")
    for side in "pn":
        for figure in ("fold{}_min", "fold{}_rest", "branch_{}_min", "branch_{}_rest", "sink_{}_min", "low_{}_ns"):
            name = figure.format(side)
            lines.append(f'echo "{name} = $&{name}"')
    lines.append('echo "vbpc_amp = $&vbpc_amp"')
    deck = deck.replace('echo "step_v = $&step_v"', 'echo "step_v = $&step_v"\n' + "\n".join(lines))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(deck)


if __name__ == "__main__":
    main()
