.subckt ota inp inn outp outn vcm cmg vref en ibias vdda vss

* ENABLE
XMEP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter, logic size
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter, logic size

* BIAS
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 m=7 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ input diode, 1 uA/um at L 1 (tt gm/ID 14), 10 uA
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ sink for vbp, 1.45 uA
XMB2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ sink for vbpc, 1.45 uA
XMPD pd1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ PMOS bias diode, 0.75 uA/um at L 2 (tt gm/ID 10)
XMPE vbp vbpc pd1 vdda sky130_fd_pr__pfet_01v8 w=8.4 l=0.7 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ cascode copy at the cascodes' L, keeps the diode at the folding node's vds
XMPC vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode bias, 1.45 uA at 5 uA per square, 0.17 to 0.30 V above the cascode's vsg (ss -20 to 85 C)
XMP3 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ source for vbnc, 1.45 uA
XMNC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cascode bias, 3.5 uA/um at L 3.8, sets the sink near 0.22 V

* SINK BIAS
* Wide-swing diode built from one finger each of the sink and its cascode, 1/8 of the output branch
* The source for vbn is three fingers of the vbp diode's size. One 6 um device mirrored about 25 % low,
* because the kit's pfet carries less current per micron as it widens.
XMP4 sb1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.9 l=2 m=3 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ source for vbn, 4.3 uA
XMP4C vbn vbpc sb1 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.7 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ cascode finger
XMNB nb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink finger, 0.69 uA/um at L 2 (tt gm/ID 16)
XMNBC vbn vbnc nb1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ NMOS cascode finger

* CMFB REFERENCE
* One-eighth copy of a half circuit at vcm with its folding source diode connected, so vref is the
* gate voltage the folding sources need for the output common mode at vcm at every corner and
* temperature. Its devices are single fingers of the main devices, so narrow-width shifts cancel.
XRP rf vref vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source finger
XRI rf vcm rt vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input device finger
XRT rt ibias vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 m=2 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ tail fingers, 1/16 of the tail
XRC vref vbpc rf vdda sky130_fd_pr__pfet_01v8 w=25 l=0.7 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ PMOS cascode finger
XRN vref vbnc rm vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ NMOS cascode finger
XRS rm vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink finger

* BIAS OFF SWITCHES
* The sense node has no pull-up of its own: a short off device there leaks enough at ff 85 C to
* shift the output common mode by 30 mV. The precharge ties it to vref, which goes to vdda.
XSB0 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length
XSNC vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length
XSBN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length
XSRF vref en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length
XSBP vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length
XSPC vbpc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch, minimum length

* INPUT PAIR AND TAIL
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 m=32 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ tail, 1 uA/um at L 1, 45 uA
* Matched devices are eight separate instances, so each finger takes its own mismatch draw.
XM1a foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1b foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1c foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1d foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1e foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1f foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1g foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM1h foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2a foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2b foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2c foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2d foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2e foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2f foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2g foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS
XM2h foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=1 ad=1.52 as=1.52 pd=11.08 ps=11.08 $ input pair, gm/ID 20 at L 1 (tt), 440 uS

* FOLDING SOURCES, CMFB CONTROLLED
* Each side carries 1.28 times the tail (1.27 to 1.29 over the corners), so a fully steered pair
* leaves both output branches conducting. The folding sources and sinks run at a low current
* density (gm/ID 13 and 16) to hold 68 dB of gain at ss -20 C, where the folding sources have
* only 0.16 V of vds.
XMP1a foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1b foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1c foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1d foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1e foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1f foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1g foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP1h foldp cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2a foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2b foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2c foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2d foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2e foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2f foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2g foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA
XMP2h foldn cmg vdda vdda sky130_fd_pr__pfet_01v8 w=20.25 l=1.5 ad=5.872 as=5.872 pd=41.08 ps=41.08 $ folding source, gm/ID 13 at L 1.5 (tt, between the L 1 and 2 tables), 57 uA

* CASCODES
XMC1 outp vbpc foldp vdda sky130_fd_pr__pfet_01v8 w=25 l=0.7 m=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ PMOS cascode, gm/ID 16.5 at L 0.7 (tt, between the L 0.5 and 1 tables), 35 uA
XMC2 outn vbpc foldn vdda sky130_fd_pr__pfet_01v8 w=25 l=0.7 m=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ PMOS cascode, gm/ID 16.5 at L 0.7 (tt, between the L 0.5 and 1 tables), 35 uA
XMN1 outp vbnc midp vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 m=8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ NMOS cascode, gm/ID 17.5 at L 1 (tt), 35 uA
XMN2 outn vbnc midn vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 m=8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ NMOS cascode, gm/ID 17.5 at L 1 (tt), 35 uA

* SINKS
XMS1a midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1b midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1c midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1d midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1e midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1f midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1g midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS1h midp vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2a midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2b midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2c midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2d midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2e midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2f midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2g midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA
XMS2h midn vbn vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ sink, gm/ID 16 at L 2 (tt), 35 uA

* COMPENSATION
* Output load floor for the comparator-time networks, where only Cs and Cf load the output.
* The T network with Ch open (tx) sets its size: 0.13 pF left it at 63 degrees at ss -20 C.
XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF
XCCN outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF
.ends
