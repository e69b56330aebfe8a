# WIMBEX design

WIMBEX is a fully differential cyclic ADC. One flip-around multiply-by-β stage is used fourteen times a conversion, and the host decodes the fifteen raw decisions with a radix that the macro measures on itself. This note describes the circuit as built. The datasheet gives the figures.

## Conversion stage

Each side holds three capacitors built from one 12 µm × 12 µm cap_mim_m3_1 unit (0.295 pF nominal).

| Capacitor | Units | Role |
|---|---|---|
| Cs | 4 | samples the input, then goes to vrefp or vrefn in each amplify phase |
| Cf | 5 | samples the input, then closes the loop around the OTA |
| Ch | 8 | samples the residue at the end of each amplify phase and holds it while Cs and Cf sample it again |

Cs and Cf share one top-plate node on each side, which is switched either to vcm or to the OTA summing node. Ch's bottom plate is wired to the OTA output, and its top plate goes to vcm or to the summing node. The OTA output convention is outp − outn = A (inp − inn), so the p-side capacitors sit on the OTA's inverting input.

In the amplify phase (P) the residue becomes r = β v − s (β − 1)(vrefp − vrefn) with β = 1 + Cs/Cf ≈ 1.8 and s = ±1 from the last decision. The reference difference is 0.65 V (vrefp 1.225 V, vrefn 0.575 V), above the 1.2 V peak-to-peak full scale, because the stage stays bounded only while the residue stays inside ±(vrefp − vrefn) shifted by c/(β − 1), and the input-referred offset needs room inside that bound. The redundancy window is (2 − β)(vrefp − vrefn)/β, ±72 mV around the zero threshold. The codes are still scaled to the 1.2 V full scale by the gain fit.

## Partition of the core

The OTA is a folded cascode with an lvt NMOS input pair on a 44.5 µA tail. The sinks carry 35 µA a side, so each folding source carries about 1.28 times the tail and a fully steered pair leaves both output branches conducting through the largest amplify step. The OTA draws 129.7 µA at tt.

The MDAC core is drawn as two leaf cells that its top level abuts: the OTA with its bias mirrors, output load floor and CMFB amplifier (ota), and the capacitor and switch array with the CMFB switched capacitors and their precharge switches (mdac_array). The differential and the common-mode loops both close through pins that the top level joins, so the loop-gain bench breaks them there on the extracted netlist. The OTA outputs carry a 0.39 pF MIM floor each, which keeps the differential phase margin in the networks where only Cs and Cf load the output.

## Phases

Cycle n starts on the clock's rising edge. φ1 follows clock high and φ2 clock low.

| Cycle | φ1 | φ2 | Decision at the rising edge ending the cycle |
|---|---|---|---|
| 0 | S: Cs and Cf sample inp/inn (vcm in estimation), OTA reset | T: Cs and Cf flip around the OTA, output = v | b1, or the forced value |
| 1 | T held, no switch on the summing node moves | P1 | b2 |
| 2 to 14 | H: Ch closes the loop, Cs and Cf sample the residue | P2 to P14 | b3 to b15 |
| 15 | OTA reset | OTA reset | none, bits published on the edge ending the cycle |

Idle is the OTA reset in both phases with the common-mode refresh running. A start seen on the edge that opens cycle 15 makes cycle 0 follow directly, so conversions repeat every 16 clocks (100 kS/s at 1.6 MHz).

The phase generator makes early and late versions of both phases. It is built from 342 transistors of the kit (nfet_01v8 and pfet_01v8), with no resistor or capacitor on the phase path. Its delays are slow-fall inverters, a long NMOS (L 5.5 to 8, stacked two or three deep) pulling a node down against a minimum PMOS, each followed by a logic-size inverter. A slow stage delays only its falling output, so the other edge passes in one gate delay. The edges below are at tt (R41).

- P2E, the early φ2, falls about 4.7 ns after the rising clock edge, one slow stage on the clock pin. Ch's top-plate switch to vcm opens on it, so Ch samples the residue first. The delay moves the end of P, not its start, and gives the amplify window its margin of at least 313 ns at every corner.
- The comparator clock rises about 1.2 ns after P2E has fallen, from the first stage of the late-fall chain. The comparator therefore fires while Cs and Cf still close the loop and after Ch has been isolated, so its kickback is not sampled onto Ch. pre gates the comparator clock. It falls only 0.3 ns after a rising edge, while the chain's first stage is still low, so it can't start a short comparator clock.
- P2 falls about 18 ns after the comparator clock rises (13.7 ns at ff −20 °C, 25.4 ns at ss 85 °C) and φ1 rises a non-overlap gap later. The delay is three slow stages behind P2E, and P2 is the OR of P2E and the chain's last node, so a rising P2E ends the delay at once. Cs moves from the reference onto the output at the start of H only after the comparator has decided. The last slow stage has the shortest ramp of the chain, so that supply noise on the ramp does not chop φ2 (phase_phi2_single_edge).
- P1E falls shortly after the falling clock edge and P1 about 0.1 ns later, and the bottom-plate switches open about 0.5 ns after the top plates (bottom-plate sampling). φ2 rises less than 2 ns after P1 falls. Each phase starts one slow stage after the p-gate line of the other one has risen, so of two switches on one node, the one that opens does so at least 0.5 ns before the other closes.
- One gate for each switch drives its p-gate line and an inverter from it the n-gate line, so the p-gate line leads by one stage. The edges into the tgate loads are 0.13 to 0.32 ns at tt.

The decision passes a store that is open only while φ1 is high, and its set gate takes force_val instead of the comparator in the forced cycle of estimation. The store output steers the Cs reference switches and is what the sequencer records.

Every store (the eight enable stores and the decision store) is a gated SR latch. While a store is closed, a conducting PMOS holds both its set and clear nodes at vddd, so an input that moves can't reach the loop, and nothing in the loop moves in the same solve. The stores therefore hold at a coarse time step, where the library latches of the earlier build flipped inside one Newton solve (doc/failures.md, "Coarse steps traced to two bistable elements"). store_step closes a store and the decision store while their inputs toggle and counts their state changes at step caps of 0.1, 1, 4 and 16 ns. Reset acts on each store's output gate, so it also clears a store that is open with its input high.

## Retiming of the mode enables

The sequencer updates the φ2 enables on the rising edge and the φ1 enables on the falling edge. Inside the phase generator the φ2 enables pass a store open while c1 is high, and the φ1 enables a store open while c2 is high. Launching the φ1 enables from the falling edge keeps them still while φ2 closes late, some tens of nanoseconds after the rising edge. The T-held connection of the top plates to the summing node is driven from the φ1 store output directly, so it stays closed without a glitch from the φ2 of cycle 0 into the φ1 of cycle 1.

## Power-down and wake-up

With en low the bias stops every current, the OTA's bias gates go to their off rails, the comparator clock is held low and every signal switch is open: every store of the phase generator (the eight enable stores and the decision store) is cleared while en or rst_n is low, straight from the pins, so the switches open without a clock edge and without the sequencer, and the power-up operating point has no path from the reference pins through the array. The sequencer is held in reset with pre high. While pre is high, static switches hold the OTA outputs and both plates of every CMFB capacitor at vcm and at the CMFB reference. pre stays high for at least four clock periods and falls on the fifth rising edge after en rises, and start is ignored until it falls. en and rst_n reach the sequencer's wake-up flops through one reset net, their AND, because synthesis maps an asynchronous reset from a single signal. A conversion started 5 µs after en rises meets the DC row at every corner on the extracted core (R19).

rst_n low with en high opens every signal switch in the same way, holds the sequencer idle and raises pre, because the OTA runs open loop while every switch is open and the CMFB charge is left wherever the open switches put it. pre falls on the fifth rising edge after the release, as after en, and start is ignored until then. A conversion should start at least ten periods after the release, so that the common-mode loop has refreshed for four periods after the precharge (`make rst-release`). With rst_n held low through a stopped clock at ff and released ten and a half periods before the edge that takes start, the four conversions after the release gave the records of the same train without the reset (R18).

## Estimation and decoding

Two conversions of a shorted input, with b1 forced to 0 and to 1, give s0 and s1. β is the root of e(β) = Σ (s0_i − s1_i) β^−i in (1.5, 2.0), found by bisection. A bracket with no sign change is an error. Each conversion decodes to x = Σ s_i β^−i, and the 10-bit code is 512 + g x rounded and clipped, with g fitted by least squares through zero on the eight DC points of the corner.

## Real-number model

rtl/wimbex_model.sv models the stage and the comparator in real numbers, and the sequencer drives it as it drives the transistors, so the phase order, the forced first decision and the record are the same. It samples v_s = v_in + e_sw(v_in) + n_S at the end of S, takes r = v_s in T, and in each P applies

r_k = β r_(k−1) − s_k R + c + δ(r_(k−1)) + ε_k + m s_(k−1) + n_k,

with δ(r) = d2 r² + d3 r³, ε_k = e3 D³ for the step D = (β − 1) r_(k−1) − s_k R, and the memory term m s_(k−1) in every P after an H. The comparator decides r + n_c against its threshold at each rising edge. Its noise comes from a seeded generator, so a run repeats exactly.

The parameters come from block runs at the corner of the bench that uses them (benches/model_blocks.py):

| Run | Parameters |
|---|---|
| Core transient: a sine through 1 kΩ, sixteen conversions of S, T and P1 to P3 at the phase generator's edge times, decisions chosen ahead | β, R, c, d2, d3, e3 and m from the residues of P2 and P3; e_sw from the P1 residues taken back through that map |
| .noise of the H and P networks, read across Cs and Cf and across Ch, and a readout of the capacitors | n_k per step, n_S from kT/C of Cs and Cf (estimates, since ngspice has no periodic noise analysis) |
| Comparator loaded as in the macro, clocked by a kit driver | threshold by bisection, noise from its input pair's gm integrated over the decision (an estimate) |

A curvature or settling term is kept only if it stands three standard errors from zero. model_sndr converts a coherent sine at −1 dBFS (4096 conversions, bin 409) after 16 averaged estimation pairs and the eight DC inputs, and adc_dc runs the model with its noise off on its own estimation pair and DC inputs to compare codes with the transistors.
