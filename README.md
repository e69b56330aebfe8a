# WIMBEX

WIMBEX is a fully differential 10-bit, 100 kS/s cyclic ADC hard macro in SKY130 for the column readout of low-power image and sensor chips. One flip-around multiply-by-β stage (Cs:Cf = 4:5 in cap_mim_m3_1 units, β ≈ 1.8) is used fourteen times a conversion. The radix is not trimmed: the macro converts a shorted input twice with the first decision forced to 0 and to 1, and the host solves e(β) = 0 and decodes the fifteen raw decisions. Capacitor mismatch, finite OTA gain and comparator offset therefore cost no linearity as long as they stay inside the ±72 mV redundancy window. The reference difference is 0.65 V (vrefp 1.225 V, vrefn 0.575 V), above the 1.2 V peak-to-peak full scale, so an offset part still converts the whole range. A real-number SystemVerilog model of the stage, driven by the same sequencer and fed from block simulations at each corner, carries the long records (SNDR, INL and DNL).

```
            vrefp vrefn vcm                      en
               |    |    |                        |
 inp --1k--+---+----+----+-----------+        +------+
           | MDAC core               |<-ibias-| bias |
 inn --1k--+  Cs 4u, Cf 5u, Ch 8u    |        +------+
           |  tgates, folded-cascode |
           |  OTA with SC-CMFB       |--outp/outn--> comparator --cmp_q--+
           +------------^------------+                 ^                 |
                        | switch controls              | cmp_clk         v
                 +------+------------------------------+-------------------+
 clk ----------->| phase generator: non-overlap, early and late phases,      |
                 | enable stores, forced decision store, drivers            |
                 +------^-----------------------------------------+---------+
                        | mode enables, force, pre                | dec
                 +------+-----------------------------------------v---------+
 rst_n en start->| sequencer (SystemVerilog): 16-cycle conversion, wake-up,  |--> bits[14:0], valid
 cal force_val   | forced-decision estimation, decision record               |
                 +-----------------------------------------------------------+
```

The design is described in doc/design.md, the review findings in doc/design_review.rst and the design failures met on the way in doc/failures.md.

## Results

The MDAC core (the OTA, and the switch, capacitor and CMFB array), the comparator and the bias generator are drawn, and every bench that holds one simulates its capacitance extraction. The phase generator and the switch drivers are simulated from their schematics. signoff labels a figure "schematic" when any cell of its bench is a schematic, so the Source column below says which parts were extracted. The model's figures come from the real-number model with its parameters from block runs of the extracted leaves at the same corner, and its noise terms are estimates from .noise.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | 0.40 LSB | tt | extracted core, comparator and bias | R48 |
| dc_linearity | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | extracted core, comparator and bias | R48 |
| wake_conversion | ≤ 2 LSB | 0.40 / 0.40 / 0.40 LSB | tt / ss / ff | extracted core, comparator and bias | R48 |
| power | ≤ 0.5 mW | 0.272 mW | tt | extracted core, comparator and bias | R48 |
| powerdown_current | ≤ 2 µA | 0.204 µA | ff | schematic phase generator | R48 |
| powerdown_clock_high, powerdown_clock_low | ≤ 2 µA | 0.203 µA, 0.203 µA | ff | schematic phase generator | R48 |
| mdac_settling | ≤ 310 ns | 240.6 ns (−20 °C), 215.1 ns (85 °C) | ss | extracted core, schematic phase generator | R48 |
| mdac_phase_margin | ≥ 60° | 67.46° (−20 °C), 68.93° (85 °C) | ss | extracted core | R48 |
| ota_stability | ≥ 60° | 69.42° / 67.46° / 69.74° | tt / ss / ff | extracted core | R48 |
| cmfb_stability | ≥ 60° | 84.38° / 84.57° / 84.87° | tt / ss / ff | extracted core | R48 |
| bias_startup | 0.99 to 1.01 | 1.00 after en and after the supply ramp | tt / ss / ff | extracted bias | R48 |
| offset_3sigma | ±40 mV | 30 samples: mean − 3σ = −35.3 mV, mean + 3σ = +27.5 mV | tt | extracted core and comparator | R48 |
| rst_n_opens_switches_low, _high | 0 | 0 switches closed | tt / ss / ff | schematic phase generator | R48 |
| phase_break_before_make | ≥ 0.5 ns | 0.865 / 1.176 / 0.704 ns | tt / ss / ff | schematic | R48 |
| phase_amplify_window | ≥ 313 ns | 314.6 / 314.5 / 314.8 ns | tt / ss / ff | schematic | R48 |
| phase_gap_phi2 | ≤ 2 ns | 1.354 / 1.769 / 1.149 ns | tt / ss / ff | schematic | R48 |
| phase_comparator_to_phi2_fall | ≥ 10 ns | 18.40 / 20.91 / 18.36 ns | tt / ss / ff | schematic | R48 |
| phase_phi2_single_edge | 1 | 1 | tt / ss / ff | schematic | R48 |
| phase_store_holds, phase_decision_store_holds | 0 | 0 state changes of a closed store at caps of 0.1, 1, 4 and 16 ns | tt | schematic phase generator | R48 |
| core_settling (mdac_core) | ≤ 310 ns | 245.4 ns (−20 °C), 217.4 ns (85 °C) | ss | every cell drawn | R48 |
| model_sndr | ≥ 58.5 dB | 59.76 / 60.10 / 59.28 dB | tt / ss / ff | model, from extracted block runs | R48 |
| model_sndr_hot (stretch) | ≥ 60 dB | unmet: 59.46 / 59.72 / 59.28 dB at 85 °C | tt / ss / ff | model, from extracted block runs | R48 |
| model_agreement | ≤ 1 LSB | 0 / 0 / 0 LSB | tt / ss / ff | model against the extracted core | R48 |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | no corner | Icarus, sequencer and model | R48 |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 4.203 ns, 0.189 ns, 0 violations | the flow's slow and fast Liberty corners | OpenROAD flow, routed sequencer | R48 |

R48 ran the transistor phase generator and a 4 ns step. Both planted faults of the circuits, the layout fault and the logic fault were caught (bias_startup_gate, comparator_pair_length, cs_unit_on_cf and sequencer_phi1_rising_edge). In R48 the eight DC inputs gave the codes 26, 162, 299, 435, 572, 708, 845 and 981 at tt, ss and ff against the ideal 25.6 to 981.3, the same as in R40, so the errors left are those of rounding to whole codes; the largest unrounded error after the gain fit is 0.10, 0.04 and 0.10 LSB. β is 1.78476, 1.78862 and 1.78160 (1.78831, 1.78979 and 1.78723 with the library-cell generator in R40). The model's eight codes equal the transistors' at every corner. The stretch row model_sndr_hot is printed and gates nothing: the model's noise is about twice the plan's budget (review finding 49, doc/datasheet.md). R13 ran two deck changes that were taken out afterwards (xtrtol=7, and rst_n held through the idle of the third train), and both are described in doc/failures.md.

The runs:

- R7: `make phase-order` (doc/datasheet.md).
- R8: `.ci/run` in a clean clone of commit 775b28d, before the core was drawn; SIGNOFF OPEN in 87 minutes.
- R9: `make cap-readout` (doc/datasheet.md).
- R10: `.ci/run` in a clean clone of commit 9e16f85 on 2026-12-23; SIGNOFF FAIL in 94 minutes, with adc_dc and phase_order at tt past their time limits.
- R11: `make crossings` on 2026-12-23, on the cells of R10 (doc/tables/crossings.md): no miss.
- R12: `signoff sim benches/long/idle.toml idle_drift --corner ff` (the make idle-drift target) on the cells of R10.
- R13: `.ci/run` in a clean clone of commit eb624d9 on 2026-12-24 with an empty HOME, in a folder beside the shared lock, in 65 minutes (3,890 s). make test passed. signoff/mdac_core.toml ended SIGNOFF PASS with all four leaves drawn. signoff/wimbex.toml ended SIGNOFF FAIL on dc_linearity at ff (6.27 LSB, from the reset hold) and on the planted fault bias_startup_gate, whose patch still changed only the schematic while the benches simulated the drawn bias. The patch now changes the drawing script too; with it applied to a copy, LVS matched and bias_start at tt gave a settled ratio of 0.012, so the row fails as the fault expects. R19 is the whole CI run after those repairs.
- R14: `signoff sim benches/long/mismatch.toml adc_dc --corner tt` (make dc-mismatch) on commit 7e25aa3, with xtrtol=7 and the reset hold (doc/datasheet.md).
- R15: `signoff sim signoff/wimbex.toml adc_dc --corner C` on the present decks (commit ed81356), outside CI. At tt β 1.78831, 0.40 LSB on the DC inputs and the wake-up conversions, 0.193 mW; at ff β 1.78755, 0.40 LSB and 0.40 LSB, 0.275 mW. The ss corner was stopped unfinished.
- R16: traces outside CI on the cells of R13, with adc_dc's deck generator and the nodes of the stage, the comparator and the phase generator saved: the second train at ff with xtrtol=7, the first train at tt with xtrtol=7 at 1, 2, 4 and 8 ns caps, and one estimation conversion at tt at trtol=1 with 1 and 8 ns caps (doc/failures.md).
- R17: `make dc-mismatch` on the decks of commit 7197017 (trtol=1, no reset hold): 0.40, 0.40 and 0.60 LSB (doc/datasheet.md).
- R18: the third train of `make rst-release` at ff with the sequencer of commit 5b83172, run alone from adc_dc's deck generator on the cells of R15 and decoded with R15's β: the records of the train without the reset.
- R19: `.ci/run` in a clean clone of commit 11f7c07 on 2026-12-24 with an empty HOME, in a folder beside the shared lock, in 74 minutes (4,456 s), exit 0. make test passed. signoff/mdac_core.toml ended SIGNOFF PASS. signoff/wimbex.toml ended SIGNOFF OPEN: every row that has a bench was met and the planted fault bias_startup_gate was caught, and the model, logic and flow rows stand in signoff/pending. The later commits change the sequencer's reset from two pins to one net of both (the same logic in Icarus), add a sequencer test case and change documents.
- R20: `signoff sim benches/long/crossings.toml tgate_ron --corner x_ss_cold` and `--corner x_ff_hot_low`, with the deck at the new reference levels: 271, 923 and 842 Ω at 0.575, 0.9 and 1.225 V (ss, 1.7 V, −20 °C), 309, 535 and 727 Ω (ff, 1.7 V, 85 °C).
- R21: `signoff extract signoff/mdac_core.toml mdac_array` on commit 82982a1, read for the coupling table of review finding C3.
- R22: the OTA resize of review finding C1, in a private copy of the repository with the 0.65 V reference: core_settle at ss −20 °C with the folding nodes and output-branch currents read (the deck of `make core-fold`) before and after the change, ota_loop at tt, ss and ff, core_settle and mdac_settle at ss −20 and 85 °C, an operating point of the OTA on the bias cell at tt, ss −20 °C, ss 85 °C and ff, ota_dc at the same corners, ota_offset with 30 samples at tt, adc_pd at ff and `signoff run signoff/mdac_core.toml` (SIGNOFF PASS).
- R23: `signoff sim signoff/wimbex.toml model_sndr --corner tt` and `--corner ff` on the OTA of R22, with the first block fit (eight conversions, every map term kept) and the noise read at the output node: 58.56 dB (tt), 58.30 dB (tt at 85 °C), 58.14 dB (ff).
- R24: the same at ff with sixteen conversions and the three-standard-error rule for the curvature terms: 58.53 dB.
- R25: the same at ff with the noise read across the sampling capacitors (commit 8f03d78): 59.28 dB, 219.7 µV input-referred.
- R26: sinks at gm/ID 8, folding sources at gm/ID 10 and a 1.57 pF output floor, in a private copy: model_sndr 58.84 dB at ff with the noise read at the output node, ota_dc 47.3 dB at ss 85 °C, core_settle 307.6 ns at ss −20 °C. Not taken (doc/failures.md).
- R27: `signoff sim signoff/wimbex.toml adc_dc --corner tt` on commit 49aa3ab (the OTA of R22 and the 0.65 V reference), about an hour beside R28 and the model runs: β 1.78831, the eight codes 26 to 981 (0.40 LSB, 0.06 LSB unrounded), wake-up 0.40 LSB, 0.2766 mW, and the model's eight codes equal to the transistors' (agreement 0 LSB). The model's codes were computed again from that run's records with the block fit of commit 8f03d78 and were the same.
- R28: `make range-ends`'s configuration, `signoff sim benches/long/range.toml adc_range --corner tt`, on commit 49aa3ab: the four conversions at tt and on three mismatch samples, each within 1 LSB (doc/datasheet.md), about 80 minutes for the four transients at once.
- R29: the planted fault comparator_pair_length applied by hand to a copy of commit 8f03d78 with the threshold search of 08989e8, `signoff sim signoff/wimbex.toml model_sndr --corner ff`: comparator threshold +156 mV, 29.54 dB.
- R30: `make core-fold` on commit 08989e8: the p-side folding node stays above 1.474 V and the output branches above 7.25 and 25.66 µA through the −0.572 V step, settling 245.27 ns.
- R31: `make model-long` at tt on commit 08989e8: 59.64 dB at −1 dBFS, DNL 0.37 LSB, INL 0.23 LSB, no missing code (doc/datasheet.md).
- R32: `.ci/run` in a clean clone of commit a9c9b5e on 2026-12-24 with an empty HOME, in a folder beside the shared lock, in 104 minutes (6,210 s), exit 0. make test passed (72 pytest tests and both Icarus sequencer benches). signoff/mdac_core.toml ended SIGNOFF PASS. signoff/wimbex.toml ended SIGNOFF OPEN: every row that has a bench was met, both planted faults were caught (bias_startup_gate and comparator_pair_length), the stretch row model_sndr_hot was printed unmet, and the logic and flow rows stand in signoff/pending. Its spec checks took 5,964 s. The later commits change documents and the plots target of the Makefile only.
- R33: rst_latch at tt from R32's deck, run twice beside each other with `rusage all`, without and with bypass=1: 382 and 284 CPU seconds, both with no switch closed after rst_n and 0.359 µA from the references (doc/failures.md, "Device bypass tried for speed").
- R34: `signoff sim signoff/wimbex.toml adc_dc --corner tt` and `--corner ff` on commit aa04f68 with bypass=1 in adc_dc's decks, in two clean clones: 0.40 LSB, agreement 0 LSB and the codes of R32, β 1.78799 (tt) and 1.78690 (ff), 5 and 6 of 12 records different from R32 in their last decisions; 112 and 103 CPU minutes for the bench. The option was not taken.
- R35: `signoff sim signoff/wimbex.toml model_sndr --corner tt` on commit aa04f68 without and with bypass=1 in the core decks: 59.805 and 59.756 dB (59.445 and 59.494 at 85 °C), 340 and 291 CPU seconds for both runs.
- R36: train0 of R34 at tt run alone, with and without bypass=1, beside each other: 1,626 and 2,293 CPU seconds (208,429 and 209,564 time points); the run without it gave R32's four records.
- R37: `signoff sim signoff/wimbex.toml mdac_settle --corner ss --at temp=-20` with the deck of commit f789640, which writes its P-step waveform: 240.662 ns, as without it (doc/plots/residue_settling.png).
- R38: `signoff sim -j 1 signoff/wimbex.toml ota_loop --corner ss --at temp=-20,85` with the deck of commit f789640, which writes its loop gains: the figures of the deck without them (doc/plots/loop_gain.png).
- R39: `signoff sim signoff/wimbex.toml flow --corner tt` and `logic --corner tt` on commit c979c07: setup slack 4.203 ns, hold slack 0.189 ns, no violation, in 2.5 CPU minutes (1 minute 48 s); logic.failures 0 and logic.unknowns 0 in about a second.
- R40: `.ci/run` in a clean clone of commit c93d8ec on 2026-12-24 with an empty HOME, in a folder beside the shared lock, in 112 minutes (6,695 s), exit 0, 814 CPU minutes (48,661 s user and 199 s system for .ci/run and its children). make test passed (99 pytest tests). signoff/mdac_core.toml and signoff/wimbex.toml both ended SIGNOFF PASS: every row met, the stretch row model_sndr_hot printed unmet (59.28 dB at ff 85 °C), and the three planted faults of wimbex caught in 338 s. The spec checks took 6,276 s. The later commits change documents only.

- R41: the transistor phase generator (cells/phasegen.spice, 342 devices) outside CI. phase_order from the generated deck (reading p2_tail for p2e_slow) at tt, ss −20 °C, ff 85 °C, ss 85 °C and ff −20 °C: break before make 0.953, 1.121, 0.842, 1.273 and 0.684 ns, amplify window 314.49, 314.19, 314.79, 315.43 and 313.83 ns, φ2 gap 1.444, 1.648, 1.320, 1.825 and 1.126 ns, comparator clock to the φ2 fall 18.40, 18.82, 19.32, 25.39 and 13.65 ns, one φ2 crossing and every switch open after rst_n at each. `signoff sim signoff/wimbex.toml phase_order --corner tt` with the rewritten deck gave the same figures (0.953, 314.487, 1.444 and 18.401 ns). rst_latch and rst_latch_high at tt: 0 switches closed, 0.356 µA from the references. adc_pd, adc_pd_high and adc_pd_low at ff: 0.204, 0.203 and 0.203 µA. store_step at tt: no state change of a closed store at caps of 0.1, 1, 4 and 16 ns. CPU at tt against the library-cell generator: phase_order 162 against 485 s, rst_latch 142 against 503 s.
- R42: the hand-written phase_order deck against the generated one, both at tt on the library-cell generator (its p2e_slow node renamed p2_tail): every figure and all 170 printed lines equal, 36,273 time points in both, 401 against 476 CPU seconds.
- R43: `make step-proof`'s runs (benches/long/step.toml) at tt and ff on the netlist of R41: adc_dc's three transients at a 4 ns step cap, at 2 ns and at 0.5 ns. All 12 records (estimation pair, eight DC inputs, two wake-up conversions) of each run equal the 0.5 ns run's at both corners, β 1.78476 (tt) and 1.78160 (ff); 0.40 LSB, agreement 0 at both. CPU for the bench (three transients and the model's block runs, eight to eighteen simulations sharing the cores): 46, 50 and 62 minutes at tt and 42, 40 and 73 at ff for 4, 2 and 0.5 ns. A first 0.5 ns run at tt had started on an earlier sizing of the same generator, and was run again.
- R44: `signoff sim signoff/wimbex.toml mdac_settle --corner ss --at temp=-20` and `signoff sim signoff/mdac_core.toml core_settle --corner ss --at temp=-20` with the new edge times: 240.618 ns (190 CPU seconds) and 245.39 ns (89 CPU seconds).
- R45: phase_order through signoff on the netlist of R41 at ss 85 °C and ff −20 °C and at the six crossings of benches/long/crossings.toml: a φ2 gap of 2.023 ns at ss 85 °C, over the 2 ns row (doc/failures.md), every other figure met (break before make at least 0.617 ns at ff −20 °C, amplify window at least 313.78 ns, comparator clock to the φ2 fall at least 12.72 ns, one φ2 crossing and every switch open after rst_n at each).
- R46: the slow stage from φ1 to φ2 at L 5 and 5.5 in copies of the repository, phase_order at ss 85 °C and ff −20 °C: L 5 gave 0.493 ns break before make at ff −20 °C, L 5.5 a 1.898 ns gap at ss 85 °C and 0.554 ns break before make at ff −20 °C. L 5.5 was taken. Then `signoff sim signoff/wimbex.toml phase_order` at tt, ss and ff: break before make 0.865, 1.176 and 0.704 ns, amplify window 314.577, 314.45 and 314.752 ns, gap 1.354, 1.769 and 1.149 ns, comparator clock to the φ2 fall 18.398, 20.905 and 18.36 ns, one φ2 crossing, every switch open after rst_n; the edge times in scripts/make_core_benches.py are this tt run's.
- R47: the step proof on the final netlist (L 5.5): adc_step_ref (0.5 ns) at tt and ff in benches/long/step.toml, beside the clean-clone CI run R48, whose adc_dc ran at the 4 ns cap. All 12 records of each corner equal, β 1.78476 (tt) and 1.78160 (ff), 0.40 LSB and agreement 0 in both runs. The 4 ns and 2 ns runs of benches/long/step.toml on this netlist were started with them and stopped unfinished, to give the CI run the cores. adc_step_half (2 ns) at tt and ff, run after R48 on a quiet machine, gave the same 12 records at both corners, in 35 and 33 CPU minutes (11 and 10 minutes of wall time).
- R48: `.ci/run` in a clean clone of commit 1ec47ea on 2026-12-25 with an empty HOME, in a folder beside the shared lock, in 53 minutes (3,184 s), exit 0, 308 CPU minutes (18,358 s user and 113 s system), with the two 0.5 ns runs of R47 beside it for its first 37 minutes. make test passed (99 pytest tests). signoff/mdac_core.toml and signoff/wimbex.toml both ended SIGNOFF PASS: every row met, the stretch row model_sndr_hot printed unmet (59.28 dB at ff 85 °C), and the three planted faults of wimbex caught in 253 s (sequencer_phi1_rising_edge 236 failed checks, bias_startup_gate 0.00085, comparator_pair_length 29.54 dB). The later commits change documents only.
- R49: `signoff sim benches/long/crossings.toml phase_order` at the six crossings on the final netlist, after R48: break before make 0.704 to 1.176 ns (least at x_ff_highrc), amplify window 314.45 to 315.02 ns, gap 1.149 to 1.769 ns (most at x_ss_cold and x_ss_lowrc), comparator clock to the φ2 fall 17.23 to 20.97 ns, one φ2 crossing and every switch open after rst_n at each.
- R50: `make plots` in the clean clone of R48 after that run, 3 minutes: the DC error, loop gain and layout plots came out byte for byte as committed, and the residue settling (from R48's mdac_settle) and the model's spectrum and DNL and INL (from a new `make model-long` at tt: DNL 0.370 LSB, INL 0.248 LSB, no missing code, SNDR 59.68 dB at −1 dBFS) were taken from it.

## Quick start

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the signoff command on the PATH):

```
make convert         # the whole macro at typical: estimation pair, eight DC inputs and the model's agreement
make test            # pytest: decoder and its command line, spectrum, block fit, model, logic cases
```

`make convert` runs adc_dc at tt: three whole-macro transients and the model's block runs at once, 46 CPU minutes on four simulations (R43, 22 minutes of wall time with other runs beside it), and prints the records, codes and β. `make test` takes under 10 s. `make logic` runs the sequencer's sign-off bench and reset test in Icarus in about a second. The host decoder runs from the repository as `PYTHONPATH=host python3 -m wimbex_host FORCED0 FORCED1 VOLT:RECORD ...` (negative voltages as they are, such as -0.57:000010101100110), or as `python3 -m wimbex_host` after `pip install .`.

`make signoff` runs the whole sign-off, `make bench BENCH=NAME CORNER=ss` one bench at one corner, `make layout` draws the MDAC core's leaves into build/gds, and `make tables` rewrites the gm/ID and delay tables in doc/tables from the kit. These run outside sign-off, each with its own configuration under benches/long:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the six corner crossings, written to doc/tables/crossings.md |
| `make dc-mismatch` | adc_dc at tt on three fixed-seed mismatch samples |
| `make idle-drift` | the conversion after a 100 ms stopped-clock idle at ff |
| `make rst-release` | adc_dc at ff with rst_n held low through the idle of the third train, whose first conversion starts ten and a half periods after the release |
| `make phase-order`, `make cap-readout` | the phase-generator ordering at five corners and the capacitance readout of the array |
| `make range-ends` | the estimation pair and −0.6, −0.3, +0.3 and +0.6 V at tt and on three fixed-seed mismatch samples |
| `make core-fold` | core_settle at ss −20 °C with the OTA's folding nodes and output-branch currents read through the largest P step |
| `make model-long` | the model's INL and DNL from a 24,576-conversion ramp and its SNDR from −40 to 0 dBFS, from block runs at tt |

`make plots` installs matplotlib (the plot extra of pyproject.toml), runs `make model-long` and draws the model's spectrum and linearity, the DC error, the residue settling in P and the loop gains from the last `make signoff` (or, without one, from adc_dc run at the three corners, about an hour, and mdac_settle and ota_loop at ss, a few minutes) and the layout of the core.

## Sign-off

signoff is a required tool. It is not part of this repository and is not installed from a package registry; it must be on the PATH. `signoff run signoff/wimbex.toml` judges every row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and that list is printed at the end of every CI run.

The corners are tt (1.8 V, 27 °C), ss (1.7 V, −20 °C, high resistance and capacitance) and ff (1.9 V, 85 °C, low), with the digital supply vddd following the analog one. The limits are in signoff/wimbex.limits.toml and signoff/mdac_core.limits.toml, exact copies of the locked files, which signoff/wimbex.toml and signoff/mdac_core.toml include. signoff/mdac_core.toml judges the drawn MDAC core (DRC in KLayout's deck and Magic's full rules, LVS, capacitance extraction, the planted layout fault and the extracted settling), and signoff/wimbex.toml simulates the same extracted leaves in every bench that holds the core. CI runs both.

## Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, cmfb, mdac_array, mdac_caps, tgate, comparator, bias, phasegen, and the wiring levels mdac_core and wimbex |
| rtl/ | the sequencer and its d_cosim wrapper, and the real-number model of the stage and comparator |
| host/wimbex_host/ | the host decoder (β estimation, reconstruction, offset, gain fit) and the SNDR measurement |
| benches/ | ngspice decks, the whole-macro command bench adc_dc.py, the sequencer's logic bench and reset test in Icarus (logic.py, logic/), the model's block runs (model_blocks.py), its testbench and runner, and the command benches model_sndr.py and model_long.py |
| scripts/ | gm/ID and delay tables from the kit, the generators of the core, loop and phase benches, the layout of the MDAC core's leaves (draw_core.py) and its plot, and the crossings runner |
| tests/ | pytest tests, the logic bench's case file (tests/cases) and the planted faults (tests/faults) |
| doc/ | design note, review table, failures, tables |

## CPU time

This machine has eight cores. signoff runs up to eight benches at once and each adc_dc command runs its three transients at once, so about fifteen simulations share the cores while adc_dc runs.

| Bench | Time | Notes |
|---|---|---|
| adc_dc | 42 to 46 CPU minutes a corner at the 4 ns cap (R43), about 130 for the three corners; 99 to 104 minutes of wall time with the library-cell phase generator at 1 ns (R32, R40) | three transients a corner at trtol=1 and a 4 ns step, and one set of the model's block runs a corner (the same decks as model_sndr's, their CPU not printed by adc_dc) |
| model_sndr | 2 to 4 minutes a run, six runs (tt, ss and ff, each also at 85 °C) in R32 | block runs of 215 to 280 CPU seconds each under CI's load (165 s on a quieter machine, R25), the model's 4,136 conversions in about 2 s |
| offset_mc | 29 minutes for the 30 samples at tt in R19 | about 1.5 CPU minutes a sample at a 2 ns step, 2.2 at 1 ns |
| phase_order | 162 CPU seconds at tt (R41), 485 with the library-cell generator | |
| rst_latch, rst_latch_high | 142 CPU seconds for rst_latch at tt (R41), 503 with the library-cell generator | |
| store_step | about 3 CPU minutes (R41) | four transients of the phase generator at step caps of 0.1 to 16 ns, at tt |
| make step-proof | 40 to 73 CPU minutes a run, six runs (R43) | outside CI |
| mdac_settle, ota_loop, bias_start, adc_pd | a few minutes each | |
| signoff/mdac_core.toml | about 1 minute | DRC, LVS, extraction, the planted fault and core_settle at ss |
| planted fault comparator_pair_length | a few minutes | model_sndr at tt, ss and ff on a patched copy |
| make range-ends, make model-long, make core-fold | about 80, 4 and 3 minutes (R28, R31, R30) | outside CI |
| logic | about a second | the sequencer's bench and reset test in Icarus |
| flow | 2.5 CPU minutes, under 2 minutes of wall time (R39) | the stock OpenROAD flow on the sequencer, at most two threads |
| planted fault sequencer_phi1_rising_edge | about a second | the logic bench on a patched copy |
| make test | under 10 s | pytest |

The whole CI run took 53 minutes (3,184 s) and 308 CPU minutes in R48, against the 45 minutes that the present build aims at and the specification's 30, and stays listed in signoff/pending (ci_time). For its first 37 minutes six 0.5 ns simulations of the step proof ran beside it, and its last minutes are the planted faults, which run one after another, so the run used 5.8 of the 8 cores on average. R40, with the library-cell phase generator at a 1 ns step, took 112 minutes and 814 CPU minutes. The transistor phase generator (342 devices against 786) and the 4 ns step cap, whose records equal those of 2 ns and 0.5 ns runs at tt and ff (R43, R47), took adc_dc from about 530 to about 130 CPU minutes. The levers measured outside CI before are in doc/failures.md. Taken: stopping the clock between the wake-up and the settled conversions, a 2 ns step in offset_mc, a 4 ns step in the model's core transient and ten noise points a decade. Not taken: xtrtol=7, which moves the residues by millivolts at ff (R16), reltol=1e-3 and 3e-4, method=gear, and device bypass, which moved the last decisions of 5 and 6 of 12 records at tt and ff (R34, R36).
