.subckt comparator inp inn clk q qb vdda vss

* STRONGARM CORE
* tail switch, minimum L, keeps the pair's sources near 0.1 V at integration start
XTAIL tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, gm/ID 13 at L 0.5 (ss, vgs 0.8) at integration start, 4 um2 each for 3 mV offset sigma
XINP dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* latch n pair, L 0.25 for matching
XLNP lp ln dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN ln lp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch p pair, L 0.25 for matching
XLPP lp ln vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPN ln lp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET TO VDDA WHILE CLK IS LOW
* precharge switches, minimum L, 1 um
XRLP lp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN ln clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDP dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDN dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* The latch nodes see only these inverters, identical in reset, so the SR latch state does not load one side
* more than the other (it gave a memory of the last decision larger than 1 mV).
* buffer stage 1, minimum logic size
XAPP ap lp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAPN ap lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XANP an ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XANN an ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* buffer stage 2, minimum logic size
XBPP sp ap vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBPN sp ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBNP sn an vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBNN sn an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND SR LATCH
* nand q, logic sizes at L 0.15
XQP1 q sp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 q sp qs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 qs qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nand qb, logic sizes at L 0.15
XBP1 qb sn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 qb sn bs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 bs q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
