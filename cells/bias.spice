.subckt bias en ibias_ota vdda vss

* ENABLE TO VDDA LEVEL
* enable inverters, minimum logic size
XENBP en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENBN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENAP en_a en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENAN en_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CONSTANT-GM CORE
* n diode, gm/ID 20 at L 2 (tt), 2.5 uA
XN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* n with degeneration, four times n diode
XN2 vp vn nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration, high-po 0.35 um, 22 kohm (tt)
XR nr vss vss sky130_fd_pr__res_high_po w=0.35 l=22.5
* p mirror and diode, lvt for headroom at ss 1.7 V, gm/ID 11 at L 2 (tt), 2.5 uA
XP1 vn vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2 vp vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT MIRROR
* p output, four times p mirror, 10 uA
XPOUT ibias_ota vp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START-UP
* weak pull-up, long L, about 0.5 uA while enabled (tt)
XSUP start en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* zero-current sense, copy of n diode
XSDN start vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start clamp while disabled
XSCL start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start-up pull-down on the p gates
XKICK vp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN
* p gates to vdda, n gates to vss
XOFFP vp en_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XOFFN vn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
