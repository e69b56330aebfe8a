Design review
=============

The plan was reviewed three times before and during the first build, each time by reviewers who had not worked on it and who were given only the specification and the plan. They worked cases by hand and with short scripts of the residue equation and ran no circuit. The findings numbered 20 and on came from whole-macro simulations. Each finding below has a failing case, a fix and the run or test that covers it. No limit of the specification was eased.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The OTA offset counts about 4.5 times against the redundancy window
     - H adds Vos and P adds about β Vos, so the threshold moves by c/(β − 1) with c ≈ 3.6 Vos. Comparator σ 6 mV and OTA σ 4 mV give 57 mV at 3σ against 40 mV.
     - serious
     - Comparator σ ≤ 5 mV, OTA input σ ≤ 2.2 mV. The offset bench adds the comparator threshold and c/(β − 1) from a real H and P sequence.
     - offset_3sigma row (offset_mc); tests of the offset fit
   * - 2
     - The decision and the mode enables race the end of the phase they steer
     - In estimation b2 flips at the end of P1; Cs moves while Ch still samples and r1 is stored wrong.
     - serious
     - Decision latch open only in φ1; φ2 enables retimed in φ1, φ1 enables in φ2; the sequencer records the latched bit.
     - phase_order bench at every corner and with vdda and vddd 1.7/1.9 V both ways; estimation runs of adc_dc
   * - 3
     - Two unity-gain sampling events before P1 add noise
     - Ch sampling in T and the resample in H1 took kT/C to 158 µV against 150 µV.
     - serious
     - T is held through φ1 of cycle 1, Ch has 8 units, the model averages 16 estimation pairs.
     - estimation runs of adc_dc (T held); model_sndr rows, pending with the model
   * - 4
     - Cs falls under 1 pF
     - An 11 µm unit gives 0.870 pF at the low-capacitance corner.
     - moderate
     - 12 µm unit, Cs ≥ 1.03 pF at every corner.
     - cap_readout (make cap-readout): Cs 1.035 pF at ff, 1.181 pF at tt, 1.338 pF at ss
   * - 5
     - The CMFB cannot recover from power-down in time
     - Floating CMFB capacitors leave 0.14 V of common-mode error at the conversion 5 µs after en.
     - moderate
     - Static precharge of the outputs and both plates of every CMFB capacitor while pre is high.
     - wake_conversion row (wake runs of adc_dc)
   * - 6
     - Phase margin shown only in P
     - T has feedback factor 0.9 and the highest crossover.
     - moderate
     - ota_loop probes T, H and P, differential and common mode.
     - ota_stability, cmfb_stability, mdac_phase_margin rows
   * - 7
     - The OTA gain target allowed more distortion than the budget
     - 70 dB at the centre and 60 dB at ±0.35 V gave about 105 µV rms.
     - moderate
     - ≥ 66 dB over ±0.35 V per side at every corner.
     - dc_linearity row; ota_dc bench
   * - 8
     - Bits were published before b15 was recorded
     - bits[0] held the previous conversion's b15.
     - moderate
     - Bits and valid published on the rising edge that ends cycle 15.
     - logic_bench row (benches/logic/wimbex_seq_tb.sv, valid and bits checked at the edge that ends cycle 15)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - φ1 enables race the latch that retimes them
     - Rising-edge enables reach a latch that stays open until φ2 falls, so H could run in cycle 1 and lose the input.
     - serious
     - φ1 enables are launched from falling-edge registers.
     - sequencer testbench; phase_order bench
   * - 10
     - Ignoring start during a conversion makes 100 kS/s unreachable
     - A start held high gives 17 cycles a conversion; a start every 16 clocks gives 50 kS/s.
     - serious
     - A start on the edge that opens cycle 15 makes cycle 0 follow directly.
     - sequencer testbench requires valid every 16 clocks with periodic start pulses
   * - 11
     - H disturbs the comparator input before it has decided
     - Cs, still at the last reference, joins the output about 2 ns after the comparator fires and moves it by about 0.2 V.
     - serious
     - φ2 falls at least 10 ns after the comparator clock rises; Cs and Cf keep the loop closed meanwhile. Only H shortens.
     - phase_order bench (cmp_to_phi1_ns)
   * - 12
     - Idle with every switch open lets the CMFB drift
     - 1 pA over 100 ms at 85 °C moves a 0.2 pF CMFB capacitor by 0.5 V before the next start.
     - moderate
     - Idle is the OTA reset in both phases with the CMFB refresh running.
     - sequencer testbench (idle enables); make idle-drift, run outside CI: the CMFB node is about 1.5 pF with the folding-source gates, so 100 ms at ff drifts it by 36 mV (clock stopped high) and 18 mV (stopped low), and the first conversion after the restart moves by 1.02 and 0.49 LSB. The stopped-high case misses the project's 1 LSB and is listed.
   * - 13
     - Comparator kickback is sampled onto Ch
     - About 1 mV of decision-dependent kickback gives steps of about 1 LSB after decoding, costing about 2 dB of SNDR.
     - moderate
     - The comparator fires after the early φ2 edge has opened Ch's top-plate switch.
     - phase_order bench (ch_to_ref_ns); comparator kickback bench

Review of the changed timing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - P ends on the early φ2 edge, not on the clock edge
     - With an early edge 1 ns after the clock and 2 ns of gap, P is 310.0 ns with no margin.
     - moderate
     - Not changed in the first cut, because the residue settles in 222 ns at ss −20 °C, well inside the window of about 311 ns. Moving the early edge later is listed as open.
     - mdac_settling row (mdac_settle); open item early_phi2_margin
   * - 15
     - A gain fit through zero cannot remove the OTA offset
     - Vos = 2.2 mV appears as about 6.6 LSB of DC error in one mismatch sample.
     - moderate
     - The decoder subtracts the decoded value of the estimation pair, which converts a shorted input.
     - decoder test with a known input offset; adc_dc uses it
   * - 16
     - The loop is still closed by Cs and Cf for 10 to 30 ns after Ch has sampled
     - Without Ch's load the crossover rises to about 50 MHz in T and 19 MHz in P.
     - minor
     - ota_loop adds T and P with Ch open.
     - ota_stability and cmfb_stability rows
   * - 17
     - The T-held latch has no reset
     - If the clock stops while it is set, the top plates stay on the summing node through power-down.
     - minor
     - Every latch of the phase generator is now cleared from the en pin (finding 21), so power-down opens the top plates with or without a clock.
     - adc_pd; the operating point of the adc_dc deck with en low, run outside CI
   * - 18
     - S must be prepared in the cycle before cycle 0
     - If cycle 0 opened on the edge that sees start, S would begin mid-cycle.
     - minor
     - Already handled: the edge that sees start only prepares cycle 0, which opens on the next edge.
     - sequencer testbench
   * - 19
     - The force select is not retimed
     - A force launched on a falling edge would race the decision latch.
     - minor
     - Already handled: force comes from a rising-edge register and is still for the whole φ1 of cycle 1.
     - sequencer testbench; estimation runs of adc_dc

Found in the first whole-macro runs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The held residue jumped whenever the decision went from 1 to 0
     - In the first tt runs the decision latch changed state while its gate was low, about 22 ns after the clock edge, when the RC-stretched φ2 edge passed its receiving inverter. The reference switches moved while Cs and Cf still closed the loop, the summing nodes were kicked by ±0.5 V, and the held residue was off by 43 to 60 mV, which gave ±11 LSB at the DC inputs. The latch held in a standalone phase-generator run at a 0.1 ns step and in the macro at 0.5 ns, but not at 1 or 2 ns, so Newton settled the latch in its other state between two coarse time points.
     - serious (simulation)
     - Every deck that carries a conversion stepped at 0.5 ns, later replaced by a 1 ns step at reltol=1e-4 (finding 22). While the cause was still open, a buffer was added to square the stretched φ2 and the decision latch was made to open one delay cell after φ1. Both stay as timing margin.
     - conversion_typical and dc_linearity rows (adc_dc); the residue and hold trace of one conversion at each step size, run outside CI
   * - 21
     - The phase generator's latches had no reset
     - The clean-clone CI run gave 2.67 LSB at tt. In the power-up operating point the latches took arbitrary states, and rn, cso and ors closed together, drawing 0.28 mA from vrefn into vcm. The 50 Ω and 100 nF at the reference pins recovered with a 5 µs time constant, so the reference difference grew from 595.6 mV in P1 to 599.1 mV in P14, the first step's reference weight was 0.6 % low against the later steps', and the estimation gave β 1.7927 against the stage's own 1.7985. The same slip at the fast corner had compressed the codes at both ends of the range by about 2 LSB. On a chip, a clock stopped in power-down would have left such a path on.
     - serious
     - Every latch of the phase generator is a sky130_fd_sc_hd__dlrtp_1 cleared from the en pin, so power-down opens every switch without a clock and the power-up operating point draws 1 pA from the references. This also closes finding 17.
     - conversion_typical, dc_linearity and wake_conversion rows (adc_dc) at every corner; the operating point of the adc_dc deck with en low, run outside CI
   * - 22
     - Residues depended on the simulator's time step
     - At the default relative tolerance the same DC conversion gave three records at 0.5, 1 and 2 ns, and the 1 ns trace broke the stage map by up to 60 mV.
     - serious (simulation)
     - The conversion decks run with reltol=1e-4 at a 1 ns step. At 1 and 2 ns they give the 0.5 ns record with the residue map fitted to under 1 mV; at 5 ns the decision latch still flips.
     - the residue fit of one DC conversion at 0.5, 1, 2 and 5 ns, run outside CI (doc/failures.md)

Review of the latch reset
-------------------------

The change of finding 21 was read against the specification and the plan in a separate review pass, given only those and a description of the change, by hand analysis with no simulation. It found no way to break the wake-up row, the estimation conversion, en rising or falling at any point of the clock period, split supplies or idle. Its three findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - rst_n does not reach the latches
     - With en high, rst_n low and the clock stopped, the latches keep their last state, so rn, cso and ors can stay closed and load the reference pins as in finding 21. With the clock running they clear within one period. Every bench starts with en low, where the reset holds.
     - moderate
     - Drive RESET_B from en and rst_n together. Not done yet, listed as open.
     - open item rst_n_latch_reset
   * - 24
     - A short en pulse in mid-conversion
     - A 2 ns pulse clears the latches at once. If the sequencer released its reset only through its flops it would miss the pulse and finish the conversion with valid.
     - minor
     - Already handled: en low resets the sequencer asynchronously, so the conversion is dropped and no valid follows.
     - sequencer testbench (a 2 ns en pulse in cycle 5)
   * - 25
     - The CMFB switches still follow the clock in power-down
     - c1 and c2 are not reset. They move charge only between nodes that the precharge switches already hold, so no DC path results, but power-down was simulated with the clock running only.
     - minor
     - Kept. Power-down with the clock stopped high and stopped low is listed as open.
     - adc_pd (clock running); open item powerdown_clock_stopped

Review of the first build
-------------------------

A reviewer who had no part in the design read the landed netlists, benches and logic against the specification, beside the results of one clean-clone CI run. The review was done by reading, except B1, which was measured with the landed loop deck edited to hold the CMFB in φ2. The repairs were then built and run as listed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The loop bench held the CMFB in the wrong phase
     - ota_loop tied c1 high and c2 low in every network, but T, P and the comparator-time networks run in φ2, where the refresh capacitors sit between vcm and the CMFB reference. The bench hung about 0.15 pF behind two switches on each output and counted the φ2 sense capacitance twice. With c2 held, the lowest differential margin fell from 66.1° to 61.0° at ss −20 °C.
     - serious
     - Each network of ota_loop runs in the CMFB state of its phase (c2 for T, P and the comparator-time networks, c1 for H and a T-held copy), on the drawn leaves with the probes at their pins. The OTA output floor grew from 0.13 to 0.39 pF a side.
     - mdac_phase_margin, ota_stability and cmfb_stability rows (ota_loop) at every corner on the extracted leaves. ``signoff sim signoff/wimbex.toml ota_loop --corner ss`` on the extracted leaves gave 67.97° lowest differential margin at −20 °C and 87.4° common mode.
   * - B2
     - The wake row had no settled reference
     - The estimation pair and the DC runs opened 6.29 µs after en and the wake runs 5.04 µs after, so the row read only the change between them, and an error that decays with the 5 µs time constant of the reference pins was under-read 4.5 times.
     - moderate
     - adc_dc converts back to back at 100 kS/s from 30.04 µs after en, in three long transients, and judges the two wake runs (5.04 µs after en) against β, offset and gain from those conversions.
     - conversion_typical, dc_linearity, wake_conversion and power rows (adc_dc) at every corner
   * - B3
     - The settling benches did not take the largest step
     - b1 forced to 0 on a shorted input steps the residue by 0.48 V; a residue at the edge of the redundancy window steps 0.533 V.
     - minor
     - core_settle starts from −0.066 V with b1 forced to 1 (0.528 V step); mdac_settle forces b1 to 1, the largest step that the whole macro can be made to take from a pin.
     - core_settling row (core_settle, extracted core, ss at −20 and 85 °C) and mdac_settling row (mdac_settle). ``signoff sim signoff/mdac_core.toml core_settle --corner ss`` gave 259.5 ns at −20 °C and 227.4 ns at 85 °C against 310 ns.
   * - B4
     - The offset bench read another comparator
     - offset_mc added the macro's c/(β − 1) to the threshold of a second comparator instance, which draws its own mismatch and sees a 1 kΩ and 2.4 pF source instead of the OTA output and its kickback.
     - moderate
     - offset_mc drives the core alone through the kit's buf/inv drivers from PWL at the edge times of phase_order at tt, runs S, T and P1 to P7 from a settled start, fits β and c, and bisects the threshold of the comparator that loads the core's outputs.
     - offset row (offset_mc), 30 mismatch samples at tt
   * - B5
     - A 21 to 29 ns RC ramp drove a plain inverter
     - Supply noise on the ramp can make several crossings and chop φ2 on silicon, and in simulation the edge made the decision latch flip at coarse steps (finding 20).
     - moderate
     - A Schmitt trigger reads the ramp and a buf_2 drives φ2, so the late edge is fast and switches once.
     - phase_phi2_single_edge row (phase_order with a seeded ±30 mV disturbance on vddd over the ramp) at every corner. The conversion record does not hold at coarser steps: at an 8 ns cap the Schmitt trigger and the closed decision latch flipped in one Newton solve (R16, doc/failures.md), so the decks keep the 1 ns step.
   * - B6
     - One mismatch sample missed the DC row
     - make dc-mismatch (R14, tt, three fixed-seed samples) gave 0.40, 0.73 and 6.73 LSB, with +0.23 V at code 715 against 708.3 and −0.41 V at 164 against 162.1 in sample 3. On the failing conversion the residues read 1.5 ns before the comparator fires did not follow one stage map.
     - serious
     - R14 ran with xtrtol=7 and with rst_n held in the third train. Both were taken out, and xtrtol=7 alone was later shown to break the stage map by up to 12 mV at ff (R16). On the present decks the three samples give 0.40, 0.40 and 0.60 LSB (R17).
     - make dc-mismatch (R17)

Review of the changed plan
--------------------------

The plan with the repairs above (the core split into two leaves, the later early φ2, the Schmitt trigger on the φ2 ramp, the latch clear from en and rst_n, and 0.5 ns break before make) was read against the specification by a reviewer given only those two documents, by hand analysis and short scripts of the equations, with no simulation. It found no way to break the kickback protection of Ch or the Schmitt trigger's single switching under supply noise, and its scripted residue map of 492 cases (β 1.70 to 1.80, offset ±67 mV) always gave one root of e(β) in (1.5, 2.0). Its findings and what was done with them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - rst_n low with en high leaves no precharge on release
     - With rst_n low every signal switch opens, so the OTA runs open loop in differential mode. On release the sequencer idles (the OTA reset with the CMFB refresh), but pre does not run again, and no run shows a conversion right after rst_n is released. The reviewer's other cases (the clock stopped in power-down, an en pulse shorter than a half period, en rising near a clock edge) are handled by the asynchronous clear of pre and of the sequencer from en and their release through two flops (findings 23 and 24).
     - moderate
     - rst_n raises pre as en does, so the precharge runs again on release and start is ignored until pre falls on the fifth rising edge. The datasheet asks for start at least ten periods after the release. With the first attempt (no precharge, start two edges after the release) the first conversion at ff was 6.2 LSB off (R13, xtrtol=7). With the fix and the release ten and a half periods before start, the four conversions of the third train at ff gave the records of the train without the reset (R18).
     - sequencer testbench (pre after rst_n, start ignored until it falls); make rst-release (R18, third train)
   * - 27
     - The late fall of φ2 runs on passives and the comparator clock on gate delays
     - At slow gates with low resistance and capacitance, or fast gates with high, the two may not track, and the reviewer's assumed spreads leave 1.8 ns where the plan asks 10 ns.
     - moderate
     - The margin is measured, not derived: phase_comparator_to_phi2_fall is a row at every corner, and phase_order runs at the crossings of slow process with low passives and fast process with high passives.
     - phase_comparator_to_phi2_fall row (phase_order); make crossings (doc/datasheet.md)
   * - 28
     - The loop bench lists no reset network
     - The reviewer took the OTA reset for a unity-gain connection, where the loop would cross over about 14 times higher than in P.
     - moderate
     - No change. The reset ties the outputs and the summing nodes to vcm through transmission gates (the ors switches of the array), so no differential loop closes in reset, and the common-mode loop sees its outputs held to vcm by those switches. This was read from the netlist, not simulated. ota_loop keeps the T, T-held, H, P and comparator-time networks, the ones in which a loop closes.
     - mdac_phase_margin, ota_stability and cmfb_stability rows (ota_loop)
   * - 29
     - Switch drivers and bias controls run on vddd while the switches and the OTA sit on vdda
     - At vdda 1.9 V and vddd 1.7 V a vddd-high off level leaves −0.2 V on a vdda PMOS gate, about 145 times more subthreshold current at 85 °C.
     - moderate
     - No change needed by this run: power-down at ff with vddd at 1.7 V and vdda at 1.9 V draws 0.20 µA with the clock running, stopped high and stopped low. Supplies outside 1.7 to 1.9 V (vddd down while vdda is up) are outside the specification's range.
     - ``signoff sim signoff/wimbex.toml adc_pd adc_pd_high adc_pd_low --corner ff --at vddd=1.7``, run outside CI
   * - 30
     - The amplify window assumes an exact 50 % clock
     - With a 49.5 % low time the window shrinks by about 3 ns.
     - minor
     - The window is measured by phase_order (at least 313 ns at every corner), and the datasheet asks for each clock half period to be at least 311.5 ns.
     - phase_amplify_window row (phase_order)
   * - 31
     - The break-before-make rule was written backwards
     - The plan's sentence had the later switch opening before the earlier closes.
     - minor
     - Restated in the plan. The row measures from one switch's off to the other's on at half vddd, at least 0.5 ns.
     - phase_break_before_make row (phase_order)
   * - 32
     - With start held high the first conversion starts when pre falls
     - pre lasts four periods, so a held start begins a conversion 2.5 µs after en, before the 5 µs that the wake-up row covers.
     - minor
     - Kept. The datasheet says that only a conversion started at least 5 µs after en rises meets the DC row.
     - sequencer testbench (start held high)
   * - 33
     - The plan said only H is shortened by the late φ2 fall
     - S and the OTA reset follow the same late fall, so the sampling phase is shortened too.
     - minor
     - Restated in the plan. The input settles through 1 kΩ and the sampling switches into 2.7 pF in a few nanoseconds, far inside the shortened S.
     - dc_linearity row (adc_dc)

Review of the precharge on rst_n
--------------------------------

The change of finding 26 (rst_n raises pre like en) was read against the specification and the plan by a reviewer given only those and a description of the change, by hand analysis and a short cycle-count script of the wake, pre and run flops, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - A clock stopped in idle drifts with no precharge
     - With en and rst_n high the clock stops at ff after a conversion and start is taken on the first edge after the restart. The reviewer took idle for every switch open, as under rst_n.
     - serious (as read)
     - No change. In idle the sequencer runs the OTA reset in both phases with the CMFB refresh, and the latches hold that state through a stopped clock, so the OTA is not open loop. What remains is the leakage drift of the CMFB node, which is the listed item idle_drift_conversion (1.02 LSB after 100 ms stopped high, 0.49 LSB with four running periods before start), and the datasheet asks for four running periods after a stopped-clock idle.
     - make idle-drift (R12); open item idle_drift_conversion
   * - 35
     - start is taken one period after pre falls
     - A start held high through an rst_n release begins a conversion on the sixth edge, before four CMFB refresh periods, and a start pulse before that edge is dropped without notice. The same holds after en (finding 32).
     - moderate
     - Kept, as for finding 32. The datasheet asks for start at least ten periods after an rst_n release and 5 µs after en rises, and R18 ran the release case at ten and a half periods. A start before pre falls is ignored, which the sequencer testbench checks.
     - sequencer testbench (start held through rst_n and through wake-up); R18
   * - 36
     - The two-pin asynchronous reset does not synthesise
     - ``always_ff @(posedge clk or negedge en or negedge rst_n) if (!en || !rst_n)`` fails in Yosys's slang front end ("condition cannot be matched to any signal from the event list"). The run flops had this form before the change.
     - moderate
     - wake, pre and run are reset from one net, awake_n = en & rst_n. Yosys (read_slang, synth) now elaborates the sequencer, and the sequencer testbenches pass unchanged.
     - ``yosys -p "read_slang rtl/wimbex_seq.sv --top wimbex_seq; synth"``, run by hand; the flow rows when the flow is built
   * - 37
     - A runt rst_n pulse could clear only some flops
     - A pulse too short for every flop could clear wake but not run, raising pre for four edges in mid-conversion while the conversion goes on to publish valid.
     - minor
     - The datasheet gives a minimum low width of 2 ns for en and rst_n, and the sequencer testbench cuts a conversion with a 2 ns rst_n pulse and checks that no valid follows.
     - sequencer testbench (2 ns rst_n pulse in cycle 5)
   * - 38
     - The precharge length is stated as four periods
     - pre falls on the fifth rising edge after en or rst_n rises, 2.5 to 3.1 µs depending on the phase of the release.
     - minor
     - The design note says that pre stays high for at least four periods and falls on the fifth rising edge.
     - sequencer testbench (pre falls on edge 5 after en and after rst_n)

Review of the drawn core
------------------------

A reviewer who had no part in the design read the landed cells, benches, layout script, sequencer, review table and failure log, and ran no simulation. Its findings were then checked by simulation and against the kit's files, and the repairs were built and run as listed. Runs R20 to R32 are described in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The folding sources carried less than the tail
     - Tail 45.8 µA, folding sources 37 µA a side. A P step steers the pair fully, so the heavy side's output branch and cascode cut off and its folding node falls toward the tail. With the 0.65 V reference of C2 and the landed OTA, core_settle at ss −20 °C (extracted) took the p-side folding node from 1.517 V to 0.326 V, under the cascode gate at 0.410 V, kept it under 1.2 V for 124 ns of P1 and left that output branch under 0.5 µA for 135 ns (R22, before).
     - moderate
     - The sinks carry 35 µA a side, so each folding source carries 1.270 to 1.285 times the tail at tt, ss −20 °C, ss 85 °C and ff (operating point, R22). The folding sources, cascodes and sinks were widened and run at lower current density to keep the gain, and the replica and sink-bias fingers follow them. Same run after the fix: the p-side folding node stays above 1.474 V, the output branches keep at least 7.25 and 25.66 µA, and settling is 245.3 ns. The OTA draws 129.7 µA at tt against 83.4 µA.
     - make core-fold (R22, R30); core_settling and mdac_settling rows (245.3 and 217.4 ns, 240.7 and 215.1 ns at ss −20 and 85 °C, R22); ota_loop at every corner (lowest 67.5° in tx at ss −20 °C, common mode at least 83.8°, R22); ota_dc 68.2 dB lowest, at ss 85 °C (R22)
   * - C2
     - The input range had no room for offset
     - With the flip-around stage the residue stays bounded only inside ±R/(β − 1) shifted by c/(β − 1), and R/(β − 1) was the 0.6 V reference difference. Three offset_mc samples gave an upper bound of +0.6013 to +0.6107 V, so an input-referred offset above a few millivolts saturates the last codes at one end.
     - moderate
     - The reference difference is 0.65 V (vrefp 1.225 V, vrefn 0.575 V, window ±72 mV) in every bench, with the codes still scaled to the 1.2 V full scale by the gain fit. The reference switches were read at the new levels: 271 Ω at vrefn and 842 Ω at vrefp at ss −20 °C, against 2 kΩ (R20).
     - make range-ends: −0.6, −0.3, +0.3 and +0.6 V at tt and on the three fixed-seed mismatch samples (R28)
   * - C3
     - Only the p side's sensitive nets run among the switch-control runners
     - The extracted array couples each p-side net more strongly to the 28 control nets than its n-side twin (table below, R21), which moves the offset with vddd.
     - minor
     - No change in this build, since the array was not redrawn. The runner banks are to be mirrored or interleaved when the array is next drawn.
     - the coupling table below, from ``signoff extract signoff/mdac_core.toml mdac_array`` (R21)
   * - C4
     - One offset sample moved 12 mV without signoff's ngspice start-up file
     - The difference was recorded without a cause.
     - none
     - The kit's own start-up file sets the same ngbehavior=hsa, so a run without it does not use the kit's model. The failure note says so.
     - none

Capacitance between each net of the extracted array and the 28 switch-control nets, from Magic's extraction (R21):

.. list-table::
   :header-rows: 1

   * - Net
     - p side
     - n side
     - Difference
   * - top plates of Cs and Cf (top)
     - 1.10 fF
     - 0.98 fF
     - +0.11 fF
   * - top plate of Ch (ht)
     - 1.37 fF
     - 0.98 fF
     - +0.38 fF
   * - summing node (sum)
     - 2.00 fF
     - 1.48 fF
     - +0.52 fF
   * - OTA output (out)
     - 2.43 fF
     - 2.00 fF
     - +0.44 fF
   * - bottom plate of Cs (bs)
     - 2.80 fF
     - 2.44 fF
     - +0.36 fF
   * - bottom plate of Cf (bf)
     - 1.62 fF
     - 1.47 fF
     - +0.15 fF

Review of the raised reference and folding current
--------------------------------------------------

The plan with the 0.65 V reference difference, the folding sources above the tail and the model's parameter plan was read against the specification by a reviewer given only those, by hand analysis and short scripts of the residue equation, with no simulation. It found no serious fault. Its scripts gave one root of e(β) in (1.5, 2.0) for β from 1.70 to 1.90 with offsets at ±0.99 of the window and the output clipped at ±0.70 V, and it put the largest P step (0.578 V) at about 190 ns of settling with no branch cut off. Its findings follow.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - Lowering the tail instead of raising the sinks fails settling
     - With the sinks at 14 µA the ratio forces the tail to 20 µA or less, and settling of the largest step takes about 362 ns.
     - moderate
     - Not taken: the tail and the input pair are unchanged and the sinks carry 35 µA.
     - core_settling and mdac_settling rows (R22)
   * - 40
     - Higher currents at the old sizes cost headroom and gain
     - At the old widths the folding source and cascode need 0.49 V at ss 1.7 V where 0.46 V is left, and the output resistance drops about 5 dB of gain.
     - moderate
     - The devices were widened and run at gm/ID 13 (folding sources), 16.5 (PMOS cascodes), 17.5 (NMOS cascodes) and 16 (sinks). Scaling the currents at the old densities first gave 66.45 dB at tt (doc/failures.md).
     - ota_dc: 70.2 dB at tt, 68.8 and 68.2 dB at ss −20 and 85 °C, 69.6 dB at ff over ±0.35 V per side (R22)
   * - 41
     - The offset stays in the codes unless the host removes it
     - With a gain fit through zero an OTA offset of 2.2 mV moves every DC code by about 6.5 LSB.
     - none (as built)
     - Already in the decoder: the offset, the mean of the two estimation conversions at the estimated β, is subtracted before the gain fit.
     - tests of the decoder; dc_linearity row
   * - 42
     - One constant c cannot model the first amplify phase
     - P1 starts from the sampled charge, not from an H phase, so its constant differs from the later steps' and the model's offset would be off by about 1 LSB for 1.5 mV of OTA offset.
     - moderate
     - The residue map is fitted on P2 and later steps only, and the sampling error e_sw is taken from the P1 residues back through that map, so P1's own constant sits in e_sw. The first decision is taken on the sampled value.
     - model_agreement row (adc_dc); tests of the block fits
   * - 43
     - The first decision has its own threshold
     - The threshold of b1 carries less of the OTA offset than the later decisions, so with a later threshold near the window's edge the first may fall outside it.
     - minor
     - No change. Under the offset row's 40 mV the first threshold stays inside the ±72 mV window, and the estimation runs exercise both forced values.
     - offset_3sigma row; estimation runs of adc_dc
   * - 44
     - The swing budget still read ±0.3 V per side
     - With a 3σ offset the residue reaches about 0.68 V differential, 0.56 to 1.24 V per side at ss 1.7 V.
     - minor
     - The OTA's gain is held over ±0.35 V per side at every corner, which covers it.
     - ota_dc (R22)
   * - 45
     - The power basis was not updated
     - The OTA grows from 90 to about 126 µA.
     - minor
     - The design note gives the new OTA current. The macro's power at tt is measured by adc_dc.
     - power row (R27, R32)

Found while building the model
------------------------------

These came up in the model's block runs and were each checked by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 46
     - A residue remembers the decision before it
     - Fitting β, R, c and the cubic terms to the residues of the core transient left about 2 mV rms and pulled β to 1.737 to 1.761 at the three corners. The residue after P_k moves by about 3 mV with the sign of s_(k−1): the H output differs from what Ch sampled by −1.3 to +3.2 mV, a charge error as Cs's bottom plate leaves the reference at the start of H, not slow settling.
     - moderate
     - The model carries memory_v s_(k−1) in every P after an H, fitted with the rest (2.8 to 3.3 mV), which leaves about 0.2 mV rms.
     - model_agreement row (adc_dc); tests of the block fits
   * - 47
     - The cubic terms of the residue map were not determined
     - On eight conversions (16 map points) the fit returned δ3 = 0.025 V⁻² and a settling term of 0.047 V⁻², which made a third harmonic 68 dB below the signal in the model. Sixteen conversions at tt gave −0.004 ± 0.006 and −0.012 ± 0.009 V⁻², and a linear map with memory fitted as well (0.19 against 0.17 mV rms). The transistors' DC errors (0.08 LSB unrounded, R19) agree with a linear map.
     - moderate
     - The map is fitted on sixteen conversions, and a curvature or settling term is kept only if it stands three standard errors from zero, least significant dropped first. The bounds of the dropped terms are printed with the parameters.
     - model_sndr (R24); tests of the block fits
   * - 48
     - The noise read at the output node counted the switches twice
     - At ff the H network's output noise was 181 µV to 10 GHz and 133 µV to 100 MHz. Above the loop bandwidth what is left is the switches' noise on the output's own capacitance, which no sampling capacitor holds, while the kT/C of the same switches was added again. The model then read 279 µV input-referred and 58.14 dB (R23).
     - moderate
     - The noise deck reads the H network across Cs and Cf and the P network across Ch, which gives what each phase leaves on its capacitor, switch kT/C included. 219.7 µV input-referred and 59.28 dB at ff (R25).
     - model_sndr at every corner (R25, R32)
   * - 49
     - The plan's noise budget did not hold the OTA's noise
     - The budget of 100 µV rms input-referred at 85 °C took 80 µV for the per-step kT/C and OTA noise together. The block runs give 210 µV from the steps at ff, of which the OTA is most (R25).
     - moderate
     - The noise factor and the output load were tried as levers (R26): sinks at gm/ID 8 and a 1.57 pF floor gave 214 µV at ff, read at the output node as then, but left 47.3 dB of gain at ss 85 °C and took settling to 307.6 ns, so they were not taken. The SNDR row is met with the noise as it stands, and the stretch row stays unmet.
     - model_sndr and model_sndr_hot (R32)

Plan findings 3 and 7 are answered by the model's figures. For finding 3, T opens no switch on the summing node, so only the input kT/C (55.9 µV at tt, 65.2 µV at ff) is sampled before P1, and the T network's own noise (174 µV at ff) reaches only the first decision, which the redundancy absorbs. For finding 7, the residue map's curvature and settling terms are below their three-standard-error bounds at every corner, and the model's largest spur at −1 dBFS is 81 dB below the signal at ff (R25), about 30 µV rms against the 60 µV distortion budget.

Found while building the logic bench and the flow
-------------------------------------------------

These came up while the sequencer's bench, reset test and flow were built, each checked by the run named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 50
     - The logic bench can't see the synchroniser on the reset release
     - With core_n taken from en and rst_n directly, without the two release flops, the logic bench and the reset test both report 0 in Icarus, because a zero-delay simulation releases every register on the same edge either way.
     - minor
     - None in the bench. The two flops stay in the RTL, and the flow times the release as a removal check at the fast corner (the worst hold slack, 0.189 ns, is that check), which shows the released registers are timed but not that the flops are there.
     - flow_hold row (R39); not covered by a simulation
   * - 51
     - pre falls one edge later than the plan counts after en rises
     - The plan counts pre falling on the fourth rising edge after en rises. The sequencer counts four edges after the first edge that sees en and rst_n high, so when en rises between edges pre falls on the fifth.
     - minor
     - The sequencer is kept, since the extra period only lengthens the precharge. The datasheet's pin table gives the fifth edge, and the logic bench checks it after en and after rst_n.
     - logic_bench row (R39)

Review of the plan for a rebuilt phase generator
------------------------------------------------

The CI time is held by the whole-macro transients at a 1 ns step, which two bistable elements of the phase generator set (doc/failures.md, "Coarse steps traced to two bistable elements"), and by its 786 transistors. A plan for its rebuild was written on paper, with no simulation: 346 transistors of the kit's regular devices and no resistor or capacitor, delays from long NMOS pull-downs, φ2 ended by a done signal that the comparator gives when one of its sense nodes falls (a four-transistor NAND on vdda, so the comparator is redrawn), with φ2 held by NOR(done, pre) after the early φ2 falls, and every latch replaced by a gated SR store whose set and clear inputs are clamped high while it is closed. The row phase_comparator_to_phi2_fall would be replaced by rows that measure the hazard itself (the latched decision before Cs and Cf join the output, and no decision against the input's sign from 1 mV). A reviewer given only the specification, the plan of the macro and this change read it with short single-gate runs on the kit (an L 2 NMOS current at six corners, a slow-fall inverter into its real load, one gated store at step caps of 0.5, 4 and 16 ns, where it held within 1.2 mV while its input toggled). Nothing of the plan is built, so the tests named below are to come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 52
     - Only done or pre can clear the φ2 hold, so φ2 could start again in φ1
     - If pre fell, or done dipped, while c1 is high, the hold rises and c2 follows about 0.2 ns later: c1 and c2 overlap and the comparator fires on an output that Cs and Cf have just kicked. In this macro pre falls only at a rising clock edge, from the sequencer's register, before the early φ2 falls, so the case needs a glitch on done.
     - moderate
     - Hold with NOR3(done, pre, p2_n) (2 more transistors), which keeps the hold off until the clock falls.
     - phase_order with pre released at the p1 rise and in mid-φ1, and a 0.2 ns glitch on done
   * - 53
     - The plan's delays miss the slowest corner
     - At vgs = vddd the L 2 NMOS gives 37 to 112 µA/µm over the corners, not the 21 to 25 of the plan's 1.2 V point, and a stage takes 0.255 ns at ss 85 °C against 0.183 ns at ss −20 °C, which puts the φ2 gap at about 1.7 to 1.85 ns against the 2 ns row there.
     - moderate
     - Estimate ss 85 °C and ff −20 °C too, and size the late φ1 stage for a gap of at most 1.5 ns.
     - phase_gap_phi2 at ss 85 °C and ff −20 °C
   * - 54
     - Slow nodes drive NOR gates and store gates, not single inverters
     - Loaded by the NOR that drives c1, an L 2 stage's fall goes from 0.16 to 0.54 ns at tt and its 80 to 20 % ramp from 0.15 to 0.72 ns (1.36 ns at ss 85 °C), a slow edge into a store's open input.
     - moderate
     - Size each slow stage into its real load, or buffer a1 and the late φ2 with a minimum inverter (2 transistors each).
     - delay-table rows with the real loads; the store bench driven by the real node
   * - 55
     - The decision store's set gate is not the multiplexer's function
     - With force low, fval high and q low the store takes 1 where mux2_1 gives 0. The sequencer raises fval only with force, so no conversion meets it today.
     - minor
     - Take fval·force in the set gate (2 transistors).
     - a conversion with cal low and force_val high, whose codes equal those with force_val low
   * - 56
     - Reset does not clear an open store at once
     - With rst_n low at 40 ns and the store open with D = 1, Q stayed at 1.80 V until the store closed at 120 ns, where dlrtp_1 clears at once. No phase-gated switch closes because of it, but a store whose output is not gated by a phase could follow D through reset for up to 312 ns.
     - minor
     - Take reset into the set gate of every store whose output is not gated by a phase, and correct the plan's claim that the function is unchanged.
     - rst_latch and rst_latch_high with reset in mid-φ1 and mid-φ2; adc_pd
   * - 57
     - The budget does not hold the fixes
     - 346 transistors recount correctly; findings 52 and 55 bring it to 350, so the buffers of 54 or a later decision tap (8) need the listed savings (one-hot clearing of the φ2 enable stores, 6, and cfo taken from cso, 2).
     - minor
     - Take the savings in the first build and count the transistors in the netlist.
     - a count of the phase generator's devices in the bench that holds it

The phase generator as built
----------------------------

The done signal of the plan above was dropped before the build. It needed the drawn comparator redrawn and extracted again with a new port, it replaced a row of the project with two new ones, and finding 52 showed that a hold which only done or pre can clear is itself a hazard. φ2's late fall is instead a delay of gate edges: three slow-fall stages behind the early φ2, whose last node is ORed with it, so the rows phase_comparator_to_phi2_fall (at least 10 ns) and phase_phi2_single_edge (one crossing under the seeded ±30 mV on vddd) keep their meaning and limits and guard the same hazards as before. The gated SR stores, the decision store's set gate with fval·force (finding 55), the ss 85 °C and ff −20 °C corners (finding 53, though not its 1.5 ns gap, see finding 63) and the sizing of each slow stage into its real load (finding 54) were kept from the plan. Reset acts on the output gate of every store, which closes finding 56 for all nine stores, and the count is 342 transistors (finding 57). A second reviewer, given only the specification and the changed plan, read it with single-gate, chain and store runs on the kit and found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 58
     - A gated SR store does not clear while it is open with its input high
     - With open and D high and reset low, the reviewer's store held Q at 1.800 V, since only Q_b took the reset. A φ2 enable store with the clock stopped high, a φ1 enable store with it stopped low, and the decision store would keep their switches closed.
     - serious
     - Reset acts on the output gate of every store (a third series PMOS and a parallel NMOS on Q), as built.
     - rst_latch and rst_latch_high at tt, 0 switches closed (R41)
   * - 59
     - The phases themselves are not stopped by reset
     - c1 and c2 follow a stopped clock with rst_n low, as they did with the library cells.
     - minor
     - None. c1 and c2 switch no signal path on their own, every switch that joins the signal path takes a store output that reset clears, and the rows leave c1 and c2 out as before.
     - rst_latch, rst_latch_high and phase_order's rst_switches_open (R41)
   * - 60
     - vddd leakage at ff 85 °C
     - An off pfet_01v8 at L 0.15 leaks 12 to 180 nA at ff 85 °C depending on its width, about 1 to 8 µA for the generator, with the phases running about 2.8 µA more.
     - minor
     - None. The power-down rows count the analog supply (vdda), and the generator runs on vddd.
     - adc_pd, adc_pd_high and adc_pd_low at ff, 0.20 µA on vdda (R41)
   * - 61
     - pre is not retimed into the comparator clock
     - If pre fell while the chain's first stage is high, a runt comparator clock of 1 to 3 ns would follow.
     - minor
     - None. pre falls 0.3 ns after a rising edge from the sequencer's register, while that stage is still low until the early φ2 has fallen. The design note says so.
     - adc_dc, where the sequencer's pre falls before the first conversion of each transient (R43)
   * - 62
     - Coarse steps shorten a slow-fall chain
     - A six-pair chain of L 20 stages gave 18.0 ns with fine steps and 16.5 ns at a 4 ns cap at ff −20 °C (−8 %), and −11 % at ss 85 °C.
     - minor
     - The built chain gives 13.7 ns at ff −20 °C with phase_order's 0.1 ns pacing, which leaves margin for the same loss against the 10 ns row. The records of adc_dc at 4 ns are compared with 2 and 0.5 ns.
     - phase_order at ff −20 °C (R41), the step proof (R43)
   * - 63
     - The non-overlap window is narrow
     - Slow stages of L 6 gave 0.56 ns break before make at ff and a 1.49 ns gap at ss; L 10 gave a gap of 2.18 ns.
     - minor
     - Non-overlap measured from the switch lines. With the slow stage of φ1 to φ2 at L 6, phase_order through signoff gave a 2.023 ns gap at ss 85 °C (R45), so that stage is now L 5.5. The gap target of 1.5 ns that finding 53 set can't be met with 0.5 ns break before make at ff −20 °C, since the stage's delay changes by a factor of two between those corners.
     - phase_order at ss 85 °C and ff −20 °C with L 5, 5.5 and 6 (R45, R46), and on the final netlist at every corner (R46, R48) and at the six crossings (R49)
   * - 64
     - The slow stages are ramps of several nanoseconds
     - The plan allowed ramps of a few ns, but one slow pair of the reviewer's chain fell 90 to 10 % in 7.7 ns at ff and 15.5 ns at ss. The built chain's middle stage takes about 11 ns at tt (7.3 at ff −20 °C, 17 at ss 85 °C) and its last stage about 5 ns.
     - minor
     - None beyond the order of the chain. Each slow node drives only an inverter into the next stage's long NMOS, whose PMOS recharges the next node if a chopped edge falls back, so noise on a middle ramp can only delay the fall. The last stage, whose buffer feeds the squared φ2, has the shortest ramp. No stage has hysteresis, so none has two solutions at one time point.
     - phase_phi2_single_edge (the seeded ±30 mV on vddd over the late fall) at five corners, one crossing each (R41), and the records at 4, 2 and 0.5 ns (R43)
