# Design failures

Each entry is a circuit, bench or script that did not work as first built, with its cause and the fix.

## Delay cell that aborts at the slow corner
- Failure: the delay table run of sky130_fd_sc_hd__dlygate4sd3_1 stopped at ss with a fatal BSIM parameter check (Dsub and Pclm negative in one bin of its hvt PMOS model).
- Cause: one bin of the kit's pfet_01v8_hvt model at the ss corner gives parameters that ngspice refuses.
- Fix: the cell is left out of the delay table and of the phase generator; clkdlybuf4s25_1, clkdlybuf4s50_1 and dlymetal6s6s_1 are used for delays.

## Estimation with identical records
- Failure: the first decoder returned β = 1.5 when both estimation records were equal, because e(β) was zero at the bracket's lower end.
- Cause: a zero at an end of the bracket was taken as a root.
- Fix: the bisection requires a strict sign change across (1.5, 2.0) and raises an error otherwise.

## OTA folding sources in triode at first bias
The PMOS cascode bias diode (w=1 l=0.5) left 0.12 V on the folding sources, and the sinks fell to 7.5 µA. Longer bias diodes now give vbpc 0.43 V and 0.3 V on the sinks.

## OTA loop bench operating point
With the summing nodes held by leakage alone, the operating point fell back to a transient one. The bench now uses 1 GH inductor tees to set the DC levels and a bisection of the CMFB tee voltage until the output common mode equals vcm.

## Common-mode loop not reached by an output probe
A probe in series at the OTA output pins does not break the switched-capacitor CMFB loop, because its sense capacitors sit on the same node inside the OTA. A zero-volt source Vcmprobe between the CMFB capacitor node and the folding-source gates is now the probe point.

## CMFB reference off by 35 to 50 mV
The sink replica and the sinks fell in different model bins, so the output common mode sat at 0.85 V. The replica and the main devices are now built from identical fingers.

## Output branch current spread with corner
With the CMFB on the NMOS sinks the branch current was a difference of two larger currents and ranged from 8 to 24 µA. The sinks now take a fixed mirror of ibias and the CMFB drives the folding sources.

## OTA offset inflated by m=
The kit's mismatch term divides by sqrt(w l mult) and m= leaves mult at 1, so eight fingers with m=8 shared one draw (3.9 mV sigma). The matched devices are now eight separate instances.

## CMFB charge injection from the MDAC switch
The project's transmission gate moved the output common mode by 0.11 V every phase on the 0.26 pF sense node. The CMFB uses minimum-width lvt switch pairs of its own.

## CMFB pull-up leakage at ff 85 C
A short PMOS power-down pull-up on the CMFB sense node pulled the output common mode to 0.87 V. The node has no pull-up now; the precharge ties it to the reference.

## Folding-source headroom over temperature
The folding-source Vds rises from 0.16 V at ss -20 C to 0.30 V at ss 85 C, and the gain fell to 63.9 dB. A wider PMOS cascode (lower Vdsat) brings it to 67.2 dB at ss 85 C; a triode-stack cascode bias made the spread worse and was dropped.

## Regular-vt transmission gate dead at mid-rail
At ss -20 C and 1.7 V a regular-vt gate had 11.6 kohm at 0.9 V even at W 8. Both devices are lvt at L 0.35 and W 9 (0.92 kohm).

## Comment at the end of a device line
An inline `*` comment is not a comment in ngspice, and the last word was read as the subcircuit name. Sizing comments stand on their own line above each device.

## Comparator memory through the SR latch
The NAND SR latch driven straight from the StrongARM nodes loaded them unequally and favoured the last decision at ±1 mV. Two minimum inverters per side now buffer the latch nodes.

## Comparator kickback from a narrower pair
Halving the input pair width at the same area raised the kickback from 0.83 to 1.23 mV at ff. W 8 L 0.5 is kept.

## Bias diode miswired
The p diode's gate was on the wrong branch and the block ran 314 µA. XP2 and XN2 now share node vp.

## Bias bench ringing
Trapezoidal integration rang after the enable edge and gave a false settled ratio of 1.09. The bench uses Gear integration.

## Bias start-up current
The start-up pull-up at L 8 drew 1.4 µA at tt. L 20 gives 0.54 µA (L 30 has no model bin).

## Sequencer port named force
`force` is a reserved word in Verilog. The RTL port is force_dec and the d_cosim wrapper maps it by position.

## Comparisons in ngspice control lines
`<` and `>` are file redirections in control lines, so lets failed and stray files were written. The decks use gt and abs().

## Phase-order bench step
At a 0.5 ns step, edges were up to 0.7 ns off. The deck steps at 0.1 ns.

## Comparator clock before Ch isolation
In the first phase generator the comparator clock rose up to 0.14 ns before htv had opened. A further delay cell puts it about 0.4 ns after.

## Decision latch flipped between two coarse time points
In the first whole-macro runs the decision latch changed state while its gate was low, whenever the decision went from 1 to 0. The reference switches then moved while Cs and Cf still closed the loop, and the held residue was off by 43 to 60 mV (±11 LSB at the DC inputs). The latch held at a 0.1 ns step in a standalone phase-generator run and at 0.5 ns in the macro, so Newton had settled it in its other state across a 2 ns step. The conversion decks then stepped at 0.5 ns, since replaced by a 1 ns step at reltol=1e-4 (see the entry on residues that depended on the time step). A squaring buffer on the stretched φ2 and a delayed decision-latch gate, added while the cause was open, stay as margin.

## Whole-macro run stopped at a clock edge
With a 0.2 ns maximum step the first run stopped with 'timestep too small' at the clock edge that took start. The conversion decks then stepped at 0.5 ns with the KLU solver, which finished and kept the decision latch in place. They now step at 1 ns with KLU at reltol=1e-4.

## First residue step against a sagging reference
- Failure: a clean clone's CI run gave 2.67 LSB at tt on the DC row (code 984 for the +0.55 V input against 981.3). The same decks gave the same record when run again, so the run was deterministic.
- Cause: the phase generator's latches had no reset. In the power-up operating point they took arbitrary states, and one of them closed rn, cso and ors together, a path from vrefn through Cs's bottom plate and the OTA reset switch to vcm that drew 0.28 mA from the reference pins. The 50 ohm and 100 nF at each pin then recovered with a 5 us time constant, so the reference difference grew from 595.6 mV in P1 to 599.1 mV in P14. The first step's reference weight was 0.6 % below that of the later steps, and the estimation, which assumes one weight, gave beta 1.7927 against the stage's 1.7985 fitted from its own residues.
- Fix: every latch of the phase generator is a sky130_fd_sc_hd__dlrtp_1 cleared from the en pin, so power-down opens every signal switch without a clock and the operating point draws 1 pA from the references. The same tt decks then gave 0.40 LSB with beta 1.7943.

## Residues that depended on the time step
- Failure: one DC conversion gave three different records at a 0.5, 1 and 2 ns maximum step, and a fit of the residue map r_k = beta r_(k-1) - s_k R + c to the 1 ns trace left errors of 60 mV.
- Cause: at the default relative tolerance of 1e-3, Newton stopped while the floating summing nodes still carried charge errors of the order of a millivolt, and at steps of 1 ns and more the decision latch settled in its other state while its gate was low.
- Fix: the conversion decks run with reltol=1e-4 at a 1 ns maximum step. At 1 and 2 ns they then give the record of the 0.5 ns run and a fit residue under 1 mV; at 5 ns the latch still flips, so 1 ns leaves a factor of five.

## Loop bench in the wrong CMFB state
- Failure: ota_loop held the CMFB in its c1 state for every network, but T, P and the comparator-time networks run in phi2. In the right state the T network with Ch open fell to 62.9 deg at ss -20 C.
- Cause: the bench tied c1 high and c2 low everywhere.
- Fix: every network now uses the drawn leaves (ota and mdac_array) in the switch and CMFB state of its phase, and the OTA's output capacitors grew from 0.13 to 0.39 pF. The lowest margin is 68.1 deg (ss -20 C) and mdac_settle rose from 221 to 237 ns.

## Slow phi2 ramp into a plain inverter
- Failure: the RC ramp of phi2's late fall crossed a plain inverter slowly, so supply noise could chop phi2, and coarse steps flipped the decision latch.
- Fix: a six-transistor Schmitt trigger on the ramp switches once (one crossing under a seeded 30 mV disturbance on vddd at every corner), and the MIM shrank to 13 um to keep the delay.

## Core bench with the amplify phase cut short
- Failure: the first core_settle deck gave 2990 ns, because P1 ended at its normal edge and the held residue then drifted with every switch open.
- Fix: the generator holds the last phi2 of the deck to the end of the run. The deck then gives 239 ns at ss -20 C for the 0.533 V step.

## Co-simulation reused in a second transient
- Failure: adc_pd with three transients in one deck stopped at the second one, because the Icarus image of the sequencer cannot be run twice in one ngspice process.
- Fix: the clock-stopped cases are decks of their own (adc_pd_high, adc_pd_low, rst_latch_high).

## Truncation-error steps alone in phase_order
- Failure: with a 5 ns ceiling and no forced points the bench merged edges and reported a break before make of -0.049 ns.
- Fix: a pacing source forces 0.1 ns steps in windows around each clock edge; the deck takes about 4 minutes a corner and matches the 0.1 ns reference within 11 ps. The pacing points are now filled in by the deck's control section with `alter @vpace[pwl]`.

## Figures of the rewritten phase_order deck moved by 12 ps
- Failure: the first hand-written deck gave a break before make of 0.851 ns against 0.863 ns from the generated one, on the same netlist at tt (R42).
- Cause: time points that differ in the last bit. A PULSE clock of the same waveform puts its breakpoints a bit away from the written PWL's, and pacing times written as 0.1n multiples differ from the netlist reader's. Both move the figures by 10 to 15 ps, the size of the deck's own error against the 0.1 ns reference.
- Fix: the clock stays a written PWL and the pacing times are built as whole tenths times 1e-10. The deck then gave every figure and all 170 printed lines of the generated one, with the same 36,273 time points.

## Slow-fall stages of the rebuilt phase generator
- Failure: a chain of L 20 nfet stages did not find its transient operating point at ss (gmin and source stepping failed).
- Fix: stages of L 8 at most, stacked two or three deep for more delay. Stacked long nfets are strongly superlinear (two in series about four times the delay of one, three about eight), so every delay was sized from simulated rows of the delay table, not by scaling.

## φ2 gap over 2 ns at ss 85 °C
- Failure: phase_order through signoff at ss 85 °C (high resistance and capacitance) gave a φ1 to φ2 gap of 2.023 ns against the 2 ns row on the first transistor build (R45). The build's own runs at that point, made with a header of their own, had given 1.825 ns.
- Cause: the gap and the break before make at ff −20 °C both come from one slow stage, whose delay doubles from ff −20 °C to ss 85 °C.
- Fix: that stage's nfet from L 6 to L 5.5, which gave 1.898 ns at ss 85 °C and 0.554 ns break before make at ff −20 °C. L 5 gave 0.493 ns there (R46).

## cfo and htv logic of the rebuilt phase generator
- Failure: cfo built as cso + p2·amp lost its opening between φ1 and φ2, and phase_order read an amplify window of −21 ns. htv driven from p2e alone cut the hts to htv break before make to 0.37 ns at ff −20 °C.
- Fix: cfo = p2·amp + cso·(p2 + c1), and htv opens on p2e but closes on p2·p2e, in step with the other φ2 switches (R41).

## Model block runs without the kit's cells
- Failure: adc_dc's block runs for the model stopped with "unknown subckt ... sky130_fd_sc_hd__mux2_1" once the phase generator held no kit cell (R43, first tt run).
- Cause: the core and comparator decks of the model drive their switches and comparator clock through kit cells, and until then the netlist that signoff writes for the bench had brought those cells along with the phase generator's.
- Fix: those decks, and idle_drift's leakage deck, include the kit's cell library themselves.

## Delay and gm/ID tables without the kit's start-up mode
- Failure: scripts/gmid_tables.py ran its decks in a temporary folder with no .spiceinit, so every table row was made without `ngbehavior=hsa`, which the kit's start-up and signoff set.
- Fix: the script writes that .spiceinit into each deck's folder. The tables made again with it differ by at most 1.6 % in any delay and in the fifth digit of gm/ID, and every delay that a device comment quotes holds to its printed digits.

## Whole-macro conversions past the sign-off time limit
- Failure: the clean-clone CI run after the core split stopped adc_dc at tt after 45 minutes with no figure, so the DC, wake, power and agreement rows had no value and the run took 64 minutes.
- Cause: each corner ran three transients of 61 to 71 us with the clock running throughout, and the three corners' nine ngspice runs shared the eight cores with the rest of sign-off. One such transient took about an hour under that load.
- Fix: the clock stops low between the wake-up conversion (or the end of pre) and a few periods before the settled conversions, where only the reference pins move. A stopped period costs a third of the time points of a clocked one.

## Coarse steps with the Schmitt-squared phi2
- Failure: with the Schmitt trigger on the phi2 ramp, the estimation pair at tt gave beta 1.7347 at 5 ns and 1.7341 at 10 ns against 1.79428 at 1 and 2 ns, and the DC conversions decoded 0.12 (in units of x) away from the 1 ns run.
- Cause: not traced to one node. The Schmitt trigger removed the slow edge of finding 20, so the failure at 5 ns is another event between coarse time points.
- Fix: none needed; the decks keep the 1 ns step. 2 ns gave the 1 ns records exactly, while 4 ns gave beta 1.79054 on the estimation pair, so 2 ns has no factor of two in hand and 1 ns is kept.

## Tolerances tried for speed
- Failure: the estimation pair at tt with reltol=1e-3 at a 1 ns step gave beta 1.74918 against 1.79428, so the default tolerance is still out (finding 22).
- Measured on one estimation-pair transient at tt (two conversions from 30 us after en, the clock stopped in between): trtol=20 held both records and took 11 % less CPU, reltol=3e-4 held them and took 23 % less, and method=gear was slower. Neither tolerance was tried at twice its value, so neither is taken.
- offset_mc steps at 2 ns. On mismatch sample 1 of R10, 1, 2 and 4 ns gave an offset of -0.5356, -0.5346 and -0.5381 mV, and the 2 ns run took 88 CPU seconds against 129. The same deck run without signoff's ngspice start-up file (ngbehavior=hsa) gave -12.35 mV. The cause of that difference was not traced, and the levers are measured with signoff's start-up file. The kit's own ngspice start-up file sets the same ngbehavior=hsa (BSIM compatibility for nf against W), so a run without it does not use the kit's model, and the sign-off figure is the kit's.
- The trtol=20 run had no effect on the step control, because the co-simulated sequencer makes ngspice lower trtol to 1 (see the next entry). Its identical records and its 11 % came from the load of the machine, not from the option.

## Device bypass tried for speed
- Failure: with ngspice's bypass=1, which reuses a transistor's last evaluation while its terminal voltages and currents move by less than the Newton tolerances, adc_dc gave the codes and rows of R32 at tt and ff (0.40 LSB, agreement 0 LSB), but 5 of the 12 records at tt and 6 of 12 at ff differ from R32 in their last one or two decisions, and β moved from 1.78831 to 1.78799 (tt) and from 1.78723 to 1.78690 (ff) (R34). In the model's core transient it moved the sampling switch's cubic term from 3.4e-4 to 1.0e-5 and model_sndr at tt from 59.805 to 59.756 dB (R35).
- Cause: the last decisions of a 15-step record carry the sampled input times β^13, so a microvolt at the sampling instant moves them. The trtol=1 runs at 1 and 2 ns and at 0.5 ns gave equal records, so the records resolve the simulation's own error, and bypass adds more than the step does.
- Measured: train0 at tt took 1,626 CPU seconds with bypass against 2,293 without (29 % less, R36, the run without it repeating R32's records), and rst_latch at tt 284 against 382 with the same figures (R33).
- Fix: not taken. The records are the figure that a speed lever must hold, and the CI time stays listed in signoff/pending.

## First conversion after a stopped-clock idle
- Failure: at ff, with the clock stopped high for 100 ms and start taken on the first edge after the restart, the first conversion of a 0.55 V input came out 1.02 LSB from the settled one (code 979 against 980), over the 1 LSB that the project allows for it.
- Cause: with the clock stopped high the closed c1 switches join the refresh capacitors to the CMFB node, and their junction leakage drifts it by 36 mV in 100 ms. Only two refresh phases run before T, and each removes about 17 % of the error, so the output common mode is 180 mV low at the end of T. The same bench with the node at its refreshed voltage gives identical records.
- Fix: not done. Starting four periods after the restart gives 0.49 LSB. The datasheet asks for four running clock periods before start after a stopped-clock idle, and the row stays listed in signoff/pending.


## Conversions of the extracted core past the time limit
- Failure: in the clean-clone run R10 the three adc_dc commands had not finished after 90 minutes, each of their nine transients at 42 CPU minutes, and phase_order at tt had not finished after 15 minutes.
- Cause: the extracted leaves add about 1,200 capacitors to every whole-macro run, and one transient with the clock stopped between the wake-up and the settled conversions already took 33 CPU minutes on the schematic core. Fourteen simulations shared eight cores, and for 17 minutes a mismatch run of nine more transients did too.
- Fix: not found within the tolerances that hold the records (see the two entries above). The time limits are raised to 115 minutes for adc_dc and 30 for phase_order, which a CI run has not tried yet, and the CI time stays listed in signoff/pending.

## Truncation tolerance lowered by the co-simulation
- Failure: every deck with the d_cosim sequencer runs with trtol=1 instead of 7, because ngspice lowers it for the whole circuit as soon as an XSPICE device is present (log line "Reducing trtol to 1 for xspice 'A' devices"). One adc_dc train at tt took 208,000 time points, 45,000 of them rejected.
- Tried: the control variable xtrtol=7, which keeps ngspice's default truncation tolerance for the analog devices. On train0 at tt (cells of R10) it took 1473 CPU seconds against 1942 with identical records, and at xtrtol=14 beta moved from 1.78831 to 1.78889. train2 at tt gave equal records with and without it (215,930 time points without, 135,057 with). At xtrtol=7 a 2 ns step moved dc0 and wake0 by 0.2 and 0.36 LSB and 4 ns moved beta to 1.79272. mdac_settle at ss gave 253.25 and 223.85 ns against 253.0 and 223.9 ns in R10, and adc_pd at ff 0.203 uA as before.
- Failure with it: in the clean-clone run R13 it cut the CI run to 65 minutes, but at ff the eight DC inputs of a run without the reset hold (next entry) gave 1.6 LSB after the gain fit, with -0.41 V at code 164 against 162.1, where the runs at trtol=1 on the schematic core (R8) had given 0.40 LSB at every corner. The tt check had not covered ff.
- Fix: taken out again. The co-simulated decks run at trtol=1, so the CI time stays over its budget.

## Coarse steps traced to two bistable elements
- Failure: one estimation conversion at tt on the present decks (trtol=1, the extracted core) gave a held residue 21 mV off in cycle 4, the first cycle whose decision fell from 1 to 0, when the step was capped at 8 ns instead of 1 ns (R16, run outside CI). In the same transient run with xtrtol=7, caps of 2, 4 and 8 ns gave β 1.78908, 1.79259 and 1.78298 against 1.78831 at 1 ns and trtol=1.
- Cause: after a 3.5 ns step on the φ2 ramp, a single 0.25 ns step flipped two bistable elements at once. The Schmitt trigger switched with its input at 1.06 V, inside its hysteresis band (upper threshold about 1.19 V), and the decision latch changed state while its gate was closed, with p2 still high and p1 low. The reference switches therefore moved while Cs and Cf still closed the loop, as in finding 20. Newton started from a point where both states of each element solved the circuit. On silicon neither can leave its state without noise as large as its band, so this is a failure of the simulation, not of the circuit.
- Fix: at the time none, and the decks kept the 1 ns step. The phase generator was then rebuilt from transistors, with the late φ2 fall a chain of slow-fall inverters and every latch a gated SR store that is clamped while closed (doc/design.md, "Phases"). adc_dc now runs at a 4 ns step, and its records at 4, 2 and 0.5 ns are compared by `make step-proof` (R43).

## Conversion error with xtrtol=7 traced to the residues
- Failure: with xtrtol=7 the ff conversions gave 1.6 LSB, with −0.41 V at code 163 or 164 against 162.1 (R13 and a run outside CI).
- Cause: the failing conversion's record differs from the trtol=1 record in b5 only, which at first pointed at a record read at a different moment from the decision that the switches used. A run with the comparator, the decision latch and the outputs saved (R16) showed no late decision, since every comparator input was at least 15 mV from its threshold. Its residues, read 1.5 ns before each comparator clock, leave errors of up to 12 mV against the stage map with one step of memory (r_k = β r_(k−1) + γ r_(k−2) − s_k R − s_(k−1) R2 + c), where the same fit to an estimation conversion at tt and trtol=1 leaves under 0.04 mV (R16). No trtol=1 conversion at ff was traced. The looser truncation tolerance lets the switched-capacitor charge drift by millivolts. A sequencer that reads the decision at the rising edge after the latch has closed gave the same record and 1.6 LSB at ff, and was not taken.
- Fix: the co-simulated decks keep trtol=1, which ngspice sets because of the XSPICE devices.

## First conversion after an rst_n release
- Failure: with rst_n held low with en high through the stopped clock and released two edges before start, the first conversion of +0.07 V at ff decoded to 577.9 against 571.9 for the same train without the reset, 6.2 LSB off (R13, and a run outside CI, both with xtrtol=7). At tt the record was the same as without the reset.
- Cause: most likely that rst_n opens every signal switch and on release pre did not run again, so the OTA and the CMFB restarted from the state that the open switches left (review finding 26). The run of the fix below does not separate this from the later start.
- Fix: rst_n now raises pre like en, so the precharge runs again on release, and start is taken no earlier than the fifth rising edge after it. With the release ten and a half periods before the edge that takes start, the third train at ff (trtol=1) gave the records of the free-running train for all four conversions, codes 571.73, 708.24, 844.82 and 981.28 with the β of R15 (R18). That run does not separate the precharge from the longer restart, since the old sequencer was not run with the same timing.

## Sequencer reset that does not synthesise
- Failure: Yosys's slang front end refused the sequencer ("condition cannot be matched to any signal from the event list") at the flops reset by `negedge en or negedge rst_n` with `if (!en || !rst_n)`. Icarus simulated the form, so only synthesis showed it (review finding 36).
- Cause: synthesis maps a flop's asynchronous reset from a single signal in the sensitivity list, and the run flops had two since they were written.
- Fix: wake, pre and run are reset from one net, awake_n = en & rst_n. The sequencer now elaborates and synthesises (`yosys -p "read_slang rtl/wimbex_seq.sv --top wimbex_seq; synth"`, run by hand), and the sequencer testbenches pass.

## OTA gain lost when the output branches took more current
- Failure: with the sinks raised to 35 µA and the folding sources to 57 µA at the old current densities, the OTA's gain over ±0.35 V per side fell to 66.45 dB at tt and about 64 dB at ss −20 °C (R22). Longer folding sources alone (L 3) gained only 0.7 dB.
- Cause: at ss −20 °C the folding sources have only 0.16 V of vds at the top of the swing and sat near triode, and the higher current lowered every output resistance.
- Fix: the folding sources, cascodes and sinks were widened to gm/ID 13, 16.5, 17.5 and 16, and the PMOS cascode moved to L 0.7. The gain is 68.2 dB at ss 85 °C, the lowest corner (R22).

## Sink-bias source mirrored low when widened
- Failure: the source that sets vbn, widened from 2.5 to 6 µm for the new sink current, gave 3.40 µA where 4.58 µA was meant (R22).
- Cause: the kit's pfet carries less current per micron as it widens, so a wide device does not mirror a narrow diode by the width ratio.
- Fix: three fingers of the vbp diode's own size.

## Latch-up rule on the tall PMOS rows
- Failure: Magic's full rules gave 78 LU.3 errors on the OTA's two PMOS rows once their devices grew to 20 and 25 µm (R22).
- Cause: the 1 µm well taps at the row ends left the middle of each tall device too far from a tap.
- Fix: the drawing script draws full-height well taps on those rows.

## Residue map with an unmodelled memory
- Failure: the first fit of β, R, c and the cubic terms to the residues of the core transient left 2 mV rms and gave β 1.737 to 1.761, where the transistor estimation gives about 1.79 (R23).
- Cause: each residue after an H phase moves by about 3 mV with the decision of the P before it. The H output differs from what Ch sampled by −1.3 to +3.2 mV, a charge error as Cs's bottom plate comes off the reference at the start of H.
- Fix: the model carries memory_v s_(k−1), fitted with the map (review finding 46).

## Cubic terms fitted to scatter
- Failure: on eight conversions the map's curvature and settling terms came out at 0.025 and 0.047 V⁻² and made a third harmonic 68 dB below the signal in the model, while the transistors' DC errors showed no such bend (R23).
- Cause: 16 points for seven terms, and a curvature term that trades against the settling term and against β. Sixteen conversions gave terms of the other sign, each within two standard errors of zero.
- Fix: sixteen conversions, and a curvature or settling term is kept only if it stands three standard errors from zero (review finding 47).

## Switch noise counted twice in the model
- Failure: the model's SNDR was 58.14 dB at ff, under the specification's 58.5 dB, with 279 µV input-referred (R23).
- Cause: the OTA noise was read at the output node up to 10 GHz. Half of the H network's noise there lies above 100 MHz, where the switches' own noise on the output's few hundred femtofarads is all that is left, and no sampling capacitor holds it. The same switches' kT/C was added again.
- Fix: the noise deck reads the H and P networks across the capacitors that sample them, which includes each switch's kT/C once. 219.7 µV and 59.28 dB at ff (R25, review finding 48).

## OTA noise factor and load tried for the model's noise
- Failure: sinks at gm/ID 8 with the NMOS cascode bias at L 7.6, folding sources at gm/ID 10 with the PMOS cascode bias at L 2.8, and a 1.57 pF output floor lowered the model's noise at ff from 279 to 214 µV (read at the output node, as then) but left the OTA's gain at 47.3 dB at ss 85 °C and settling at 307.6 ns at ss −20 °C (R26).
- Cause: both new bias diodes drift with temperature, so at ss 85 °C the folding node falls to 1.29 V and the PMOS cascode keeps about 0.04 V at the top of the swing. The floor capacitor slows settling in proportion.
- Fix: not taken. The OTA of R22 stays, and the noise is met once it is read across the sampling capacitors (previous entry).

## Model testbench held in x
- Failure: the sequencer's outputs stayed at x in the first model runs.
- Cause: rst_n set to 0 in its declaration makes no edge, so the asynchronous resets never fired.
- Fix: en and rst_n start at x and are driven to 0 at 10 ns.

## Waveform written from a slice of the transient
- Failure: the first settling plot's data held the residue beside the wrong times, with rows of garbage after the P step, and `set wr_singlescale` refused the vectors as of different lengths (a scratch copy of mdac_settle, R37).
- Cause: a slice of a transient vector keeps the plot's whole time scale, so wrdata pairs it with the full time column.
- Fix: the deck copies the window into a plot of its own (setplot new) with its time as the scale (setscale) before wrdata. Its printed figures are unchanged.
