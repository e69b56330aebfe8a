# WIMBEX

WIMBEX is a fully differential 10-bit, 100 kS/s cyclic ADC hard macro in SKY130 for the column readout of low-power image and sensor chips. One flip-around multiply-by-β stage (Cs:Cf = 4:5 in cap_mim_m3_1 units, β ≈ 1.8) is used fourteen times a conversion. The radix is not trimmed: the macro converts a shorted input twice with the first decision forced to 0 and to 1, and the host solves e(β) = 0 and decodes the fifteen raw decisions. Capacitor mismatch, finite OTA gain and comparator offset therefore cost no linearity as long as they stay inside the ±67 mV redundancy window.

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
 clk ----------->| phase generator: non-overlap, early phases, retiming      |
                 | latches, force multiplexer, decision latch, drivers      |
                 +------^-----------------------------------------+---------+
                        | mode enables, force, pre                | dec
                 +------+-----------------------------------------v---------+
 rst_n en start->| sequencer (SystemVerilog): 16-cycle conversion, wake-up,  |--> bits[14:0], valid
 cal force_val   | forced-decision estimation, decision record               |
                 +-----------------------------------------------------------+
```

The design is described in doc/design.md, the review findings in doc/design_review.rst and the design failures met on the way in doc/failures.md.

## Results

The MDAC core's two leaves (ota and mdac_array) are drawn, and every bench that holds the core simulates their capacitance extraction. The comparator, the bias generator, the phase generator and the switch drivers are simulated from their schematics. signoff labels a figure "schematic" when any cell of its bench is a schematic, so the Source column below says which parts were extracted. The model rows wait for the real-number model and stand in signoff/pending.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | not measured: adc_dc timed out | tt | extracted core | R10 |
| dc_linearity | ≤ 2 LSB | not measured: adc_dc timed out | tt / ss / ff | extracted core | R10 |
| wake_conversion | ≤ 2 LSB | not measured: adc_dc timed out | tt / ss / ff | extracted core | R10 |
| power | ≤ 0.5 mW | not measured: adc_dc timed out | tt | extracted core | R10 |
| powerdown_current | ≤ 2 µA | 0.20 µA | ff | schematic | R10 |
| powerdown_clock_high, powerdown_clock_low | ≤ 2 µA | 0.20 µA, 0.20 µA | ff | schematic | R10 |
| mdac_settling | ≤ 310 ns | 253.0 ns (−20 °C), 223.9 ns (85 °C) | ss | extracted core, schematic phase generator | R10 |
| mdac_phase_margin | ≥ 60° | 67.97° (−20 °C), 69.64° (85 °C) | ss | extracted core | R10 |
| ota_stability | ≥ 60° | 70.26° / 67.97° / 70.87° | tt / ss / ff | extracted core | R10 |
| cmfb_stability | ≥ 60° | 88.48° / 87.42° / 89.27° | tt / ss / ff | extracted core | R10 |
| bias_startup | 0.99 to 1.01 | 1.00 after en and after the supply ramp | tt / ss / ff | schematic | R10 |
| offset_3sigma | ±40 mV | 30 samples: mean − 3σ = −28.5 mV, mean + 3σ = +27.9 mV | tt | extracted core, schematic comparator | R10 |
| rst_n_opens_switches_low, _high | 0 | 0 switches closed | tt / ss / ff | schematic | R10 |
| phase_break_before_make | ≥ 0.5 ns | 0.668 ns (ff), 1.151 ns (ss); tt timed out | tt / ss / ff | schematic | R10 |
| phase_amplify_window | ≥ 313 ns | 314.1 ns (ff), 315.3 ns (ss); tt timed out | tt / ss / ff | schematic | R10 |
| phase_gap_phi2 | ≤ 2 ns | 0.841 ns (ff), 1.498 ns (ss); tt timed out | tt / ss / ff | schematic | R10 |
| phase_comparator_to_phi2_fall | ≥ 10 ns | 19.48 ns (ff), 33.76 ns (ss); tt timed out | tt / ss / ff | schematic | R10 |
| phase_phi2_single_edge | 1 | 1 (ff, ss); tt timed out | tt / ss / ff | schematic | R10 |
| core_settling (mdac_core) | ≤ 310 ns | 259.5 ns (−20 °C), 227.4 ns (85 °C), listed because the comparator load and the bias are schematics | ss | extracted core | R10 |
| model_sndr | ≥ 58.5 dB | not built | every corner | model | pending |
| model_sndr_hot (stretch) | ≥ 60 dB | not built | 85 °C | model | pending |
| model_agreement | ≤ 1 LSB | not built | every corner | model | pending |
| logic_bench, logic_reset | 0 | not wired into sign-off | tt | Icarus | pending |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, 0 | not built | tt | flow | pending |

The last whole-macro conversions that finished are those of the schematic core before it was drawn (R8 and single runs after it): β 1.7943 at tt, 0.40 LSB at every corner. On the schematic core with the clock stopped between the wake-up and the settled conversions, the estimation pair at tt gave β 1.79428 at both a 1 and a 2 ns step (run outside CI, doc/failures.md). No conversion of the extracted core has finished yet.

The runs:

- R7: `make phase-order` (doc/datasheet.md).
- R8: `.ci/run` in a clean clone of commit 775b28d, before the core was drawn; SIGNOFF OPEN in 87 minutes.
- R9: `make cap-readout` (doc/datasheet.md).
- R10: `.ci/run` in a clean clone of commit 9e16f85 on 2026-12-23 with an empty HOME, in a folder beside the shared lock. It differs from the commit that carries these notes in documents, signoff/pending and the time limits of adc_dc (90 to 115 minutes) and phase_order (15 to 30 minutes). make test passed (855 and 67 sequencer checks, 24 pytest tests). signoff/mdac_core.toml ended SIGNOFF OPEN: DRC in both decks, LVS, extraction and the planted layout fault passed, and core_settling is listed. signoff/wimbex.toml ended SIGNOFF FAIL: the three adc_dc commands had not finished after 90 minutes, each of their nine transients at 42 CPU minutes, and phase_order at tt had not finished after 15 minutes. For 17 of its 94 minutes a `make dc-mismatch` run with nine more transients shared the cores, and was then stopped, so both time-outs were reached under more load than CI has. The whole script took 94 minutes.
- R11: `make crossings` on 2026-12-23, on the cells of R10 (doc/tables/crossings.md): no miss.
- R12: `signoff sim benches/long/idle.toml idle_drift --corner ff` (the make idle-drift target) on the cells of R10.

## Quick start

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under $PDK_ROOT and the signoff command on the PATH):

```
make convert          # converts the eight DC inputs at typical and prints the codes and beta
make test            # decoder, offset-fit and sequencer tests
```

`make signoff` runs the whole sign-off, `make bench BENCH=NAME CORNER=ss` one bench at one corner, `make layout` draws the MDAC core's leaves into build/gds, and `make tables` rewrites the gm/ID and delay tables in doc/tables from the kit. These run outside sign-off, each with its own configuration under benches/long:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the six corner crossings, written to doc/tables/crossings.md |
| `make dc-mismatch` | adc_dc at tt on three fixed-seed mismatch samples |
| `make idle-drift` | the conversion after a 100 ms stopped-clock idle at ff |
| `make phase-order`, `make cap-readout` | the phase-generator ordering at five corners and the capacitance readout of the array |

`make plots` redraws doc/plots/dc_error.png from the last sign-off run.

## Sign-off

signoff is a required tool. It is not part of this repository and is not installed from a package registry; it must be on the PATH. `signoff run signoff/wimbex.toml` judges every row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and that list is printed at the end of every CI run.

The corners are tt (1.8 V, 27 °C), ss (1.7 V, −20 °C, high resistance and capacitance) and ff (1.9 V, 85 °C, low), with the digital supply vddd following the analog one. The limits are in signoff/wimbex.limits.toml and signoff/mdac_core.limits.toml, exact copies of the locked files, which signoff/wimbex.toml and signoff/mdac_core.toml include. signoff/mdac_core.toml judges the drawn MDAC core (DRC in KLayout's deck and Magic's full rules, LVS, capacitance extraction, the planted layout fault and the extracted settling), and signoff/wimbex.toml simulates the same extracted leaves in every bench that holds the core. CI runs both.

## Repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, cmfb, mdac_array, mdac_caps, tgate, comparator, bias, phasegen, and the wiring levels mdac_core and wimbex |
| rtl/ | the sequencer and its d_cosim wrapper |
| host/wimbex_host/ | the host decoder: β estimation, reconstruction, offset, gain fit |
| benches/ | ngspice decks and the whole-macro command bench adc_dc.py |
| scripts/ | gm/ID and delay tables from the kit, the generators of the core, loop and phase benches, the layout of the MDAC core's leaves (draw_core.py) and its plot, and the crossings runner |
| tests/ | pytest tests, the Icarus sequencer benches (tests/logic) and the planted faults (tests/faults) |
| doc/ | design note, review table, failures, tables |

## CPU time

R10 ran on this 8-core machine, where signoff runs up to eight benches at once and each adc_dc command runs its three transients at once, so about fourteen simulations shared the cores.

| Bench | Time in R10 | Notes |
|---|---|---|
| adc_dc | over 90 minutes a corner, the three corners at once | three transients a corner, each past 42 CPU minutes when stopped; on the schematic core one such transient took 33 CPU minutes |
| offset_mc | about 4 CPU minutes a sample, 30 samples at tt | all done within the first 60 minutes |
| phase_order | 15 minutes at tt was not enough under that load | ss and ff finished |
| mdac_settle, ota_loop, bias_start, adc_pd, rst_latch | a few minutes each | |
| signoff/mdac_core.toml | under 2 minutes | DRC, LVS, extraction, the planted fault and core_settle at ss |
| make test | under 10 s | pytest and the Icarus benches |

The whole CI run is over its 45-minute budget and is listed in signoff/pending (ci_time). The levers measured on one transient at tt, outside CI, are in doc/failures.md: stopping the clock between the wake-up and the settled conversions was taken, a 4 or 5 ns step and reltol=1e-3 moved β and were not taken, and trtol=20 and reltol=3e-4 held the records but were not tried at twice their value, so they were not taken either. method=gear was slower.
