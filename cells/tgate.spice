.subckt tgate a b g gb vdda vss
* Both devices are lvt: regular-vt ones leave a dead zone at mid-rail at ss -20 C (table vth 0.77 n, 0.90 p, more with body bias).
* n switch, triode at vgs 0.8 vsb 0.9, lvt L 0.35 (ss vth 0.60), 1.8 kohm alone
XN a g b vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
* p switch, triode at vsg 0.9 vbs 0.8, lvt L 0.35 (ss vth 0.56), 2.8 kohm alone
XP a gb b vdda sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends
