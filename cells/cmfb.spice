.subckt cmfb outp outn vcm cmfb vref c1 c1_b c2 c2_b pre pre_b vdda vss

* SENSE AND REFRESH CAPACITORS
XCSP outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sense capacitor
XCSN outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ sense capacitor
XCRP toprp botrp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ refresh capacitor
XCRN toprn botrn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ refresh capacitor
* The switches are minimum-width lvt pairs: the MDAC's own transmission gate injects enough charge on the
* sense node to move the output common mode by about 0.1 V at every clock phase.
XST1PN toprp c1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XST1PP toprp c1_b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XST1NN toprn c1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XST1NP toprn c1_b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSB1PN botrp c1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSB1PP botrp c1_b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSB1NN botrn c1 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSB1NP botrn c1_b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XST2PN toprp c2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XST2PP toprp c2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XST2NN toprn c2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XST2NP toprn c2_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSB2PN botrp c2 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSB2PP botrp c2_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSB2NN botrn c2 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSB2NP botrn c2_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)

* PRECHARGE
XPOP outp vcm pre pre_b vdda vss tgate
XPON outn vcm pre pre_b vdda vss tgate
XSPCMN cmfb pre vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSPCMP cmfb pre_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSPTPN toprp pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSPTPP toprp pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSPTNN toprn pre vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSPTNP toprn pre_b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSPBPN botrp pre vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSPBPP botrp pre_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
XSPBNN botrn pre vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch n, lvt L 0.35 (ss vth 0.60)
XSPBNP botrn pre_b vref vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch p, lvt L 0.35 (ss vth 0.56)
.ends
