# Design failures

Each entry gives the symptom, the cause and the fix, in the order they were met. Every figure is from schematics. Unless an entry names another run, its figures come from `signoff sim signoff/giraz.toml` of the bench it names, as the design stood at the time. A core bench or block bench is a deck run while designing, outside the project, and is not kept.

## 1 Chain gain 40% short of budget

Symptom: the first core bench at tt gave 11.5 V/V from the input to the clamp node against the 19.7 V/V that the budget needs ahead of the follower. Stage 1 gave 4.0 (budget 5.0), stage 2 1.7 (2.0) and stage 3 1.9 (2.45).

Cause: the hand budget took gm from a grounded-source device. In the degenerated stages the source moves with the signal, so the body effect divides gm by n (about 1.3 in weak inversion), and stage 1's 0.5 µm devices lost another 15% to their output conductance.

Fix: stage 1 input devices widened from 10 µm to 20 µm and the load raised to 9.5 kΩ, stage 2 degeneration cut from 27 kΩ to 20 kΩ and stage 3 from 13.6 kΩ to 10 kΩ. The core then gives 19.4 V/V to the clamp node at tt.

## 2 AZ1 switch overdrive 106 mV at slow_hot

Symptom: the azloop bench printed 106 mV of AZ1 overdrive at slow_hot against the 150 mV rule, with G and D1 at 0.62 V.

Cause: the PMOS switch's n-well sat at VDD, so at 1.08 V its source-to-well bias of 0.46 V raised |V_th| by about 65 mV.

Fix: each side's switch and dummy share an n-well tied to that side's D1. The overdrive is then 172 mV at slow_hot.

## 3 Loop gain rising with frequency in the first azloop bench

Symptom: the loop gain of stage 1 read 5 at low frequency and rose to 46 at 1 GHz, so no unity crossing was found.

Cause: the test source was put in series at the gate, where the forward side is C_IN (1 pF) to ground. At high frequency that side is not a high impedance, so series injection no longer measures the loop gain.

Fix: the loop is opened for AC by 1 GH, the gates are driven through 1 F, and each switch output is terminated by the load that the gate side presents (1 pF and the gate). The phase margin is 96° at tt.

## 4 Bias stuck at zero current after a slow supply ramp

Symptom: after a 10 µs supply ramp at slow_cold the bias current was 50 pA.

Cause: below about 1 V at slow_cold the start-up latch had no gain, and leakage settled it in the state that does not kick.

Fix: the latch was resized (pull-up 0.15/2 µm, pull-down 0.5/0.5 µm) and 20 fF from VDD to the kick node was added. The bias now starts from a supply of about 0.5 V.

## 5 Bias power-down current of 75 nA at fast_hot

Symptom: the bias drew 75 nA in power-down at fast_hot.

Cause: a path from VDD through the mirror gate, the start-up kick device (whose gate is high in power-down), and the two long reference devices conducting in reverse.

Fix: the kick device got its own footer. The power-down current is 15 nA.

## 6 Phase driver leakage of 83 nA at fast_hot

Symptom: the first driver cut drew 83 nA in power-down at fast_hot.

Cause: the PD_B pull-up was one 7 µm PMOS, and an off PMOS of minimum length leaks about 10 nA/µm at fast_hot.

Fix: the PD_B output stage is a stack of three 18 µm PMOS devices, and every small stage is stacked. The driver now draws 33 nA.

## 7 Phase driver complements shorted to their inputs

Symptom: the first driver cut gave identical true and complement outputs.

Cause: internal nodes such as az1_b were the same net as the ports AZ1_B, because ngspice ignores case in node names.

Fix: internal nodes are named with the suffixes _inverted and _buffered.

## 8 First START after reset lost in simulation

Symptom: a deck whose START came one cycle after RST_N rose gave no conversion.

Cause: the reset synchroniser still held the sequencer in reset when START was sampled. A START must be sampled at the third rising CLK edge after RST_N rises or later. The sequencer's Verilog state is also unknown until RST_N falls, because the asynchronous reset is edge-triggered in simulation.

Fix: every bench starts RST_N high, pulls it low after 5 ns and releases it at 120 ns, and pulses START at 260 ns.

## 9 Every figure of the first function run missing

Symptom: every measure of the first function run found nothing.

Cause: the thresholds were written as {vdd/2} inside the .control block, where deck parameters are not defined.

Fix: the logic thresholds are 0.5 V, below half of the lowest supply, and the power is taken from v(VDD) times i(VDD).

## 10 Linearity missed when cold, stage 3 in triode when hot

Symptom: the transfer bench missed the 1% linearity row at slow_cold, and at first also at fast_hot. Three sizings of stages 2 and 3 were run at all four corners, each with gain and the smallest V_DS − V_DSAT of the input devices printed:

| attempt | stage 2 device | stage 3 device, R_S3 | linearity tt, slow_cold, slow_hot, fast_hot | V_DS margin fast_hot |
|---|---|---|---|---|
| 1 | 20/1 µm | 20/1 µm, 10 kΩ | 0.58, 1.41, 0.44, 1.75% | −63 mV |
| 2 | 6/1 µm | 4/1.5 µm, 4.2 kΩ | 0.99, 2.13, 0.56, 0.64% | +60 mV |
| 3 | 6/1 µm | 10/1 µm, 8.4 kΩ | 0.63, 1.37, 0.40, 0.93% | −30 mV |

Cause: stage 3 must swing ±150 mV a side at full scale, so its share of current steering ΔI/I is its swing over its load drop. Every tail follows the constant-gm current, which at slow_cold is 0.6 times its tt value, so stage 3's drop falls to 0.20 V there and ΔI/I reaches 0.75. Degeneration then leaves about 7% compression at full scale. Raising the drop helps only while fast_hot, where the same current is 1.6 times larger, leaves stage 3's input devices out of triode. A wide stage 3 device linearises better when cold but has too little V_GS for headroom when hot, and a narrow one the reverse.

Fix: attempt 3 is kept, met at three corners. The row stays in signoff/pending. Closing it needs stage 3's drop to vary less over the corners than the constant-gm current does, which changes the rule that every tail follows the constant-gm current and is left for the work that closes the corners.

## 11 Residual offset of 519 µV at 105 °C

Symptom: the offset row gave 519 µV (mean magnitude plus three sigma) at 105 °C against 600 µV.

Cause: the follower's V_GS and its sink current are not cancelled by any auto-zero. Its block bench gave 1.3 mV and 1.4 mV of output sigma from the followers (18 µm² each) and the sinks (three 4 µm² units a side). The kit's follower mismatch worked out near 6.5 mV·µm, not the 3.9 mV·µm of the budget.

Fix: followers of 9/4 µm (36 µm²) and sinks of four times the area. The row now gives 294 µV at 105 °C and 228 µV at -40 °C.

## 12 Longer sink devices drew 50% more current

Symptom: with sinks of 6/6 µm (the unit's W/L at nine times its area), active power at tt rose from 234 µW to 252 µW.

Cause: long devices in this kit have a lower threshold, so at the same W/L and V_GS a 6 µm device carries about 50% more than the 2 µm unit (7.8 µA against 5.2 µA at tt, 0.4 V drain).

Fix: each unit of a sink is two series pairs of 2/2 µm devices in parallel, which carries the unit's current within 5% at every corner at four times its area.

## 13 Gain fell below 13 V/V at slow_hot with a larger follower

Symptom: with 12/5 µm followers, gain fell 3.5% to 12.95 V/V at slow_hot and the function span to 387 mV.

Cause: the follower's gate capacitance loads the clamp node and lowers the clamp divider.

Fix: followers of 9/4 µm, and stage 1's load raised from 9.5 to 9.8 kΩ. Gain is 13.57 V/V at slow_hot.

## 14 azloop transient stopped with 'timestep too small'

Symptom: the release transient of the azloop bench stopped at 4 ps at tt.

Cause: the 1 GH and 1 F elements that break the loop for the AC run stay in the circuit for the transient.

Fix: they are set to 1 nH and 1 aF by alterparam before the transient.

## 15 Sample-instant noise gain of 11 V/V instead of 15.5 V/V

Symptom: the sample-configuration .noise run referred its output with a gain of 11.1 V/V, where the transfer bench gave about 15.5 V/V at 105 °C.

Cause: with AZC open the clamp nodes float, so the operating point left them wherever leakage put them, and the followers ran away from their track level. The same holds for the stage 1 gates with AZ1 open.

Fix: 1 GH from each clamp node to VCLAMP and from each gate to its drain holds the operating point and leaves the nodes floating above 1 kHz, without adding noise.

## 16 Noise deck stopped on an undefined parameter

Symptom: ngspice stopped with 'Undefined parameter [clamp]'.

Cause: the deck's parameter had the name of the subcircuit clamp.

Fix: the parameter is named clamp_closed.

## 17 Hold switch on-resistance above 8 kΩ at slow_cold

Symptom: with the bootstrap capacitor charged to VDD less one PMOS diode drop, a 4 µm hold switch showed more than 8 kΩ at slow_cold in the sfsh block bench.

Cause: that drop tracks the wrong way. At slow_cold VDD − V_SG is only 0.53 V, while charging to the full VDD would put 1.97 V between gate and bulk at fast_hot.

Fix: the capacitor is charged to two diode drops from a reference shared by both sides, 0.95 V at slow_cold and 0.73 V at fast_hot.

## 18 Slow settling tail of the held output at fast_hot

Symptom: about 0.3 mV was left to settle 600 ns after TRK closed at fast_hot, in the sfsh block bench.

Cause: at fast_hot the bootstrap top plate ends below VDD, so the single charging PMOS, gated by the switch gate, leaked about 100 nA through the bootstrap capacitor into the switch input.

Fix: a second PMOS gated by TRK in series. The error is now 3.4 µV or less.

## 19 Kit cell model rejected by Icarus

Symptom: Icarus 13 stopped on the kit's standard-cell Verilog with 68 messages about ifnone with an edge-sensitive path.

Cause: Icarus does not support those specify entries, and it ignores path delays anyway.

Fix: rtl/Makefile.inc builds a copy of the model without the two-line ifnone entries, and the sequencer is compiled against that copy.

## 20 Core current moved 2 to 3.4% with the supply

Symptom: a first cascode-free core built of stage 1 fingers changed its current by 2 to 3.4% from 1.08 to 1.32 V (bias bench, block copy of the bias in a work folder), against the 2% rule.

Cause: 0.5 µm devices move their threshold by about 37 mV per volt of drain, the PMOS mirror adds its own output conductance, and the constant-gm loop multiplies any mirror error by about 1.9.

Fix: an NMOS cascode on the K side and low-voltage PMOS cascodes on every mirror branch. The core then moved 0.45 to 0.73%.

## 21 Series-stacked 0.5 µm fingers were not copies of one finger

Symptom: two 5/0.5 µm fingers in series, two such strings in parallel, needed 3 to 6.5 mV more V_GS than one finger at the same current (a characterisation deck in the work folder).

Cause: short-channel effects do not scale when two short devices stand in series.

Fix: short fingers are only ever put in parallel. The final core uses 2/2 µm units, where series strings of two are used on both sides of the core alike.

## 22 Gain sigma of 2.55% with a 1:1 mirror on one-finger XM1

Symptom: 100 mismatch samples of the bias bench gave 2.55% sigma of stage 1's gain.

Cause: a single 2.5 µm² XM1 and the loop's gain on the pair's offset.

Fix: the K side on a quarter of XM1's current (1.76%). The final core of long units in series pairs (16 µm² for XM1) gives the gain-spread row its figure.

## 23 Headroom sigma of 16 to 18 mV in the PMOS cascode bias

Symptom: the mirror's V_DS − V_DSAT at 1.08 V had a sigma of 16 to 18 mV, worst −2.6 mV, over mismatch samples of the bias bench.

Cause: a 0.5 µm² sink and a 1.2 µm² diode set the PMOS cascode gate.

Fix: a half-unit sink on NB and a 2.2/4 µm diode, sigma 3 mV.

## 24 A density-matched core made the gain fall faster with temperature

Symptom: with the core's gm-setting pair built of stage 1 fingers at stage 1's current density, the chain's gain was 1.34 times higher at slow_cold than at slow_hot and 1.38 at the fast corners (function bench, schematics), against 1.17 and 1.29 with the first core. The whole macro reached 18.52 V/V at fast_cold and 13.39 at fast_hot.

Cause: a matched core holds stage 1's gm constant, but stage 1 still loses gain when hot through its output conductance (about 27% of its gain, 6.5% more when hot) and through its tail, which nears triode at slow_hot. The chain needs a current that rises faster with temperature than constant gm. Running the core at a lower density than stage 1 (two or four fingers at the same current) made it worse, 1.17 to 1.18 for stage 1 alone (chain bench).

Fix: the core is built of long 2/2 µm units, four for XM1 as two series strings and 32 on the K side, so it runs denser than stage 1 and its current rises with temperature a little faster than constant gm needs. The chain bench then gives a cold-over-hot gain of 1.10 (slow) and 1.13 (fast), and the transfer bench 14.4 to 16.7 V/V over the five corners. The density rule of the plan is not followed, for this measured reason.

## 25 Stacked cascode gate left the core in triode at slow_hot

Symptom: with the denser core, XMPCB and XMC2 sat 80 mV below V_DSAT at 1.08 V at slow_hot (bias bench with device margins printed). Widening both NMOS cascodes three times gained only 30 mV. Removing the NMOS cascodes restored the margins but let the core move 3% with the supply.

Cause: the cascode gate was a diode stacked on XM1, so CASCODE sat two gate voltages above ground, and the denser XM1 had the larger one.

Fix: a replica branch at half the current (one string of XM1 with a diode at an eighth of XMC2's density on top) sets the cascode gate, and XMPCB drains straight into XM1. The smallest margin at 1.08 V is 3.5 mV at slow_hot and the core moves at most 0.33% with the supply.

## 26 Stage 3 bleed in triode at slow_cold

Symptom: stage 3's PMOS bleed had V_SD − V_SDSAT of −28 to −32 mV at full scale at slow_cold, and stage 3's own seven-point deviation was 0.84 to 0.93% (chain bench).

Cause: any PMOS on the core's mirror gate has that mirror's V_SDSAT, 0.13 V at slow_cold, against a V_SD of drop3 less the swing, about 0.09 V. Channel length moved it by under 35 mV at the same density. Raising drop3 costs 2.2 times as much at fast_hot.

Fix: the bias gives the bleed its own reference, a PMOS diode at 0.16 µA per square fed by one NB unit, and the bleeds copy it at the same density. The chain's deviation at slow_cold fell to 0.45% and the bleed margin to about 0 mV.

## 27 Stage 3 input devices in triode at fast_hot

Symptom: −33 mV of V_DS − V_DSAT at full scale at fast_hot (chain bench).

Cause: V_GS − V_DSAT of the 10/1 µm pair is only 0.11 V there.

Fix: a 4/0.5 µm pair, which in this kit has more V_GS − V_DSAT. The margin is now about 47 mV at fast_hot, short of the 50 mV rule by 3 mV. Shorter devices gave more but put the tails into triode at slow_hot.

## 28 Planned gain split gave 18.2 V/V at tt

Symptom: stages at 5.09, 2.00 and 2.45 gave 18.23 V/V at tt in the transfer bench.

Cause: the blocks after the chain pass 0.70 to 0.75 of its gain, not the budgeted 0.649.

Fix: stage 2 and 3 at about 1.98 and 2.22 on the final bias (14.4 to 16.7 V/V over the corners).

## 29 Tails below 100 mV of V_DS − V_DSAT at slow_hot

Symptom: the stage tails keep 11.8, 6.4 and −5.9 mV of V_DS − V_DSAT at zero input at slow_hot (chain bench), and about 7 mV on the final bias.

Cause: the 2/2 µm NB unit has V_DSAT near 0.235 V at slow_hot.

Fix: none yet. The plan's tail rule is on V_DS, which every tail meets with about 0.24 V, but the margin over V_DSAT is thin at slow_hot. A lower-density unit for every tail and sink would widen it.

## 30 Layout: Metal2 notches and off-metal labels

Symptom: the first drawn core had 14 M2.b errors, and LVS found NB, PD_B and VSS open.

Cause: the via helper put 0.4 µm Metal2 pads on 0.3 µm tracks, which left 0.11 µm notches at the 0.51 µm finger pitch, and the labels were placed at a fixed height below where their columns ended.

Fix: only the inner layers of a via stack get pads, and each label goes at the column end.

## 31 Layout: drain columns coupled

Symptom: with the D2 and D3 columns side by side, D2P to D3P coupling was 4.9 fF in the extracted core.

Cause: adjacent Metal columns of two signal nets.

Fix: a supply column between any two drain columns (0.38 fF).

## 32 Layout: a row track shorted a load resistor's via stack

Symptom: after the bleed grew to 36 µm in four fingers, DRC found an M2 notch beside a stage 1 load resistor's via stack; with eight fingers LVS found D1P and D1N shorted to PD_B.

Cause: the rows below the resistor array run their Metal2 tracks across it, and a taller bleed row moved one track onto the via stacks at the resistors' lower ends. The script does not keep those stacks clear of the tracks.

Fix: first the bleed was drawn in six fingers of 6 µm, which happened to place every track clear. Then the script was changed so that every via of the resistor array sits at the resistors' upper ends, in a band that no row's Metal2 reaches, which holds for any row heights (entry 36).

## 33 Offset samples stopped on 'timestep too small' with the extracted core

Symptom: one of the 60 offset samples (sample 20, then sample 12 after a gmin change) stopped at 100.3 ns with 'trouble with node vclamp'.

Cause: PD and the three auto-zero phases switched in the same nanosecond, with the extracted core's parasitics and a transient operating point.

Fix: the offset deck releases PD 50 ns ahead of the phases and sets gmin to 10 pS. All 60 samples then ran (offset bench, tt, both temperatures).

## 34 Core settling row read the clamp node's leakage droop

Symptom: the first core bench compared the clamp node at hold with its value 950 ns later and gave 0.15% at fast_hot against 0.05%.

Cause: the clamp node drifts about 0.35 mV/µs at fast_hot once AZC is open, and the input plates drift while both input switches are open. The follower's hold makes the later drift harmless.

Fix: the row takes the movement over the last 100 ns before hold, referred to the step from before ZERO opens (0.014% at fast_hot).

## 35 One of 200 offset samples found no operating point

Symptom: in the 100-sample offset sweep (make sweep-offset), sample 91 at -40 °C stopped with 'Transient op failed, timestep too small' and gave no figure.

Cause: the whole macro reaches its operating point only through ngspice's transient fallback, with the bias powered down and several nodes floating, and this mismatch draw did not converge there.

Fix: none aimed at it. After the change of entry 39 (PD released over 20 ns), a rerun of the sweep gave figures for all 200 samples, but the macro still reaches its operating point only through the transient fallback, so another draw can fail the same way.

## 36 Wider resistor array lengthened the crossing tracks

Symptom: once the resistors were interdigitated and their vias moved to one band, the array was twice as wide, and the extracted D2P to D2N coupling rose to 10.2 fF, S2N to D2P and S3N to D3P to about 5.4 fF (layout work folder, run 1).

Cause: the pair rows' tracks cross the array, and P and N tracks sat side by side.

Fix: pair tracks ordered S P, D P, VSS, D N, S N. Two other orders were tried first: S P, S N, VSS, D P, D N left D2P at 36.3 fF against D2N at 30.7 fF, and D P, S P, VSS, S N, D N made D1P to D2P 2.68 fF against 0.54 fF on the N side, because the end tracks have one neighbour fewer.

## 37 Exit tracks coupled to each other

Symptom: D1P to S2P coupling of 5.65 fF (layout work folder, run 1).

Cause: the resistor exit tracks ran about 20 µm side by side at the 0.6 µm row pitch.

Fix: a 1.2 µm exit pitch (3.42 fF), at a cost of 3 µm of height.

## 38 D1P and D1N loaded unequally

Symptom: D1P 28.2 fF against D1N 24.7 fF in the first drawn core.

Cause: S1's track ran beside D1P only.

Fix: stage 1 tracks ordered D1P, S1, D1N (1.4 fF apart).

## 39 Offset sample stopped at the PD edge

Symptom: with the interdigitated core, sample 23 at -40 °C stopped with 'timestep too small' at 50.3 ns, on the PD edge that entry 33 had moved ahead of the phases (make test).

Cause: the same numerical sensitivity as entry 33. The sample ran with any small change (default gmin, the trapezoidal method, a 20 ns PD edge).

Fix: PD_IN falls over 20 ns. All 60 samples of the sign-off run then gave figures.

## 40 Sleep current 1.68 µA at fast_hot with the sequencer at transistor level

Symptom: with the sequencer's gate netlist (82 kit cells) simulated at transistor level in the sleep bench, the macro drew 1.678 µA asleep at fast_hot against the 1 µA limit: 0.141 µA in the analog blocks and 1.537 µA in the sequencer, of which 1.219 µA is leakage between clock edges and 0.318 µA the clock gate switching on the free clock (`signoff sim` of the sleep bench at fast_hot). At tt the whole macro drew 0.154 µA.

Cause: the sign-off row had used a Liberty estimate (0.223 µA) read from the fast library, which is characterised at -40 °C. The cells' leakage rises about a hundredfold from tt to ff at 1.32 V and 105 °C (the measured leakage at tt, 0.012 µA, agrees with the typical library's sum within 2%), so the sequencer alone leaks more than the whole limit at fast_hot.

Fix: not found. Three attempts are entries 42 to 44, and the row stays pending.

## 41 Sample-instant noise read low at slow_hot

Symptom: the model bench's hold path gave a 30.8 ns time constant at tt, while the noise bench's sample run showed the output pole near 1.4 MHz. The noise bench gave 20.8 µV for the sample instant at slow_hot against 34.2 µV at tt.

Cause: an operating point leaves the bootstrap capacitors uncharged, so in the noise bench's static track phase each hold switch gate sat near 1.06 V instead of the 1.3 to 1.45 V that it reaches in track. The switch's resistance then narrowed the noise bandwidth of the sample instant, most at slow_hot.

Fix: the noise bench holds each top plate, for DC only and through 1 GH, at VDD − REFERENCE above its bottom plate, as the precharge leaves it (gate at 1.328 V at tt). The sample instant then gives 39.7, 39.3 and 39.8 µV and the whole estimate 56.6, 55.0 and 58.0 µV at tt, slow_hot and fast_hot (`signoff sim` of the noise bench at those corners), against 52.8, 43.8 and 57.5 µV before.

## 42 Sleep current: low-leakage mapping of the sequencer (attempt 1)

Symptom: entry 40. A per-cell inventory of the sequencer asleep at fast_hot (each cell at its asleep input state, from a logic-only deck of the gate netlist at ff, 1.32 V and 105 °C with the clock running, which reproduced 1.536 µA) put 645 nA in the 15 flip-flops (dfrbpq_1, 43 nA each), 93 nA in 14 nand2_1 and 84 nA in 7 a21o_1, and the clock gate's own CLK input inverter drew 0.32 µA of crossover current on the free clock. dfrbpq_1 is already the kit's flip-flop that leaks least (39 to 49 nA, against 42 to 58 nA for dfrbp_1), and holding it in reset saves almost nothing.

Cause: the mapping did not weigh leakage. A NAND with its inputs high leaks 18 to 36 nA, and with its inputs low under 1 nA.

Fix tried: abc mapped against a copy of the typical library whose cell areas were replaced by the slow 125 °C library's leakage. The sequencer drew 1.522 µA (1.204 µA between clock edges), 1% less, with the sequencer benches still passing. A dont_use set on the leakiest gates gave 1.538 µA. Not kept, because the mapping alone cannot reach the limit.

## 43 Sleep current: sequencer with two flip-flops fewer (attempt 2)

Symptom: entry 42, attempt 1 left 1.52 µA in the sequencer.

Cause: 54% of the sequencer's leakage sits in its flip-flops, and after a conversion the step counter was left at 29, so the asleep state was not the reset state.

Fix tried: the RTL was rewritten with the same port behaviour: a 4-bit count that is 0 when idle, decoded with the outputs as context, no separate running flag, AZC and ZERO following AZ1 as a shift chain, and the clock enable START | ~PD | VALID | ~reset_n (50 cells, 13 flip-flops). The reference-model bench, the reset test and the directed cases gave 0 failures, and the sequencer drew 1.190 µA at fast_hot (0.872 µA between edges), so the macro would draw about 1.33 µA. Not kept, because the shift chain fixes the release cycles that the sequencer's parameters set, and the row is still missed.

## 44 Sleep current: clock pre-gate ahead of the clock gate (attempt 3)

Symptom: entry 43 left 0.319 µA of clock-gate switching on the free clock.

Cause: the clock gate's CLK input inverter sees every edge of the free clock, and a bare inverter on CLK draws 0.24 µA at fast_hot, while a NAND gate with its other input low draws 0.002 µA.

Fix tried: attempt 2 with a set-reset latch of kit NOR gates and an AND gate that passes CLK to the clock gate only while it is enabled. The full sleep bench then gave 1.056 µA for the whole macro at fast_hot (analog 0.141 µA, sequencer 0.915 µA, of which 0.911 µA leakage), 5.6% over the limit, with the sequencer benches passing. Not kept, because the latch is a combinational loop that the OpenROAD flow cannot time and puts a second cell on the free clock, which is an architecture change that needs the plan reviewed, and the row is still missed.

Remaining route (estimated, not built): every cell but the clock gate, its enable, the reset synchroniser and output isolation behind one sg13_lv_pmos header (20/0.13 µm drops 55 mV at the sequencer's worst 1 ns current at slow_cold and leaks 113 to 142 nA off at fast_hot) would bring the sequencer to about 0.45 µA and the macro to about 0.59 µA. It needs a power-gated domain with isolation that holds PD asserted, and a reviewed plan.

## 45 Model bench lost its sequencer in a folder with capitals

Symptom: in a clean clone under a temporary folder with capital letters, the model bench's transistor gain run found no VALID edge at any corner, and ngspice reported that it could not open the sequencer's build for d_cosim.

Cause: the bench wrote the absolute path of build/rtl/giraz_seq.vvp into the d_cosim .model line, and ngspice lowercases the strings of a .model line.

Fix: the bench copies the sequencer build into its run folder and names it relatively, as the plain decks' runs do. A copy of the project under a folder with capitals then gave the same figures at tt (model 15.673, transistors 15.668 V/V).

## 46 Operating point of the sleep state still falls back to a transient

Symptom: the offset deck, which holds PD high from t = 0 so that every block starts asleep, still reported failed dynamic and true gmin stepping and failed source stepping before ngspice's transient operating point (tt, -40 °C, sample 1 of the offset run).

Cause: asleep, nodes such as stage 1's common source and each tail's drain above its footer connect only to MOS devices that are off, and the kit's PSP models are compiled OSDI devices, to which ngspice's gmin stepping adds no conductance. The Newton matrix is then nearly singular at -40 °C. Removing blocks from the same deck located it: without the core the operating point converged by gmin stepping, and with stage 1 alone, or stages 2 and 3 with the clamp alone, it failed again. `.option gmin=1e-10`, larger iteration and stepping counts, and rshunt at 10 and 100 TΩ did not help. rshunt at 1 TΩ made it converge, but it loads every node, sleep current included, with 1 pA per volt that no device draws.

Fix: none taken in the circuit. pgate now holds the macro asleep from t = 0 in every sequencer bench, so the transient operating point starts from the sleep state, and every whole-macro bench keeps ngspice's transient fallback, which ends before the first wake at 300 ns. rshunt was not added, to keep the leakage figures free of it.

## 47 Whole-macro benches with pgate stalled at slow_cold, and the wake bench at a clock edge

Symptom: in a whole `signoff run` of commit 5ba6dec (spec group, 47 min), every whole-macro deck that runs pgate at transistor level failed at slow_cold: the function deck's operating point failed, its transient fallback too ("Transient op failed, timestep too small"), and the transfer and wakeup decks had not finished after 30 minutes. The wake bench stopped on "timestep too small" at a falling CLK edge in all four runs (1.50 µs at fast_hot, 1.95 µs at slow_cold, nodes xpg.start_set_b and xpg.start_held).

Cause: pgate's sampling stages hold CLK in series with a START or SLEEP device that is off, so each falling edge leaves stack nodes joined only through devices that are off, and the kit's OSDI devices take no gmin (entry 46). At -40 °C those nodes carry femtoamperes and the Newton matrix is nearly singular. In the wake bench, the deck's own option line had replaced signoff's gear with trapezoidal integration at reltol 1e-3, which rang at the same edges.

Fix: benches/seq_cosim.inc, which every d_cosim deck with pgate includes, sets rshunt to 1 TΩ (about 1 pA a node): the function deck at slow_cold then reached its operating point by gmin stepping and ran in 6 min 7 s (span 489.1 mV, gain 16.30 V/V). The wake deck keeps signoff's gear at reltol 1e-4 with maxord 2 and no shunt: 1.7 µs at fast_hot, which had stopped at 1.40 µs with trapezoidal integration (and with rshunt added to it), ran through in 4 min 9 s. The sleep deck takes no shunt, so the sleep figures carry none. The full wake deck then ran at fast_hot in 32 min a launch, with 0 errors.

Still open: at slow_cold the wake deck stalls 0.35 ns into the first falling CLK edge after the wake (400.35 ns with START launched 0.2 ns after its edge, 650.35 ns with 5 ns), at xpg.start_held or xpg.start_set_b, the moment the CLK device at the foot of the START sampler turns off. Tried in 1.2 us runs: gear at reltol 1e-4, trapezoidal integration, rshunt 1 TOhm, abstol 1e-10 with vntol 1e-5, itl4 100: each stalled at the same instant. A step limit of 0.05 ns or 0.2 ns ran past it (to 0.6 us and beyond), at a cost that makes the 10.8 us deck about an hour a corner. The model bench's logic deck (pgate and the gate netlist, 1.65 us) stalls the same way at slow_cold (950 ns), fast_cold and slow_hot, and runs through at tt and fast_hot (clean-clone CI run of commit 4135d3d). The wake rows and model_gain stay pending; a likely next step is a pgate sampler whose stack nodes never float (a keeper to VSS on the stack node, or CLK at the top of the stack), which the next drawn pgate has to carry anyway.

## 48 Decks with pgate stopped in mid-edge at slow_cold, whatever pgate's stack nodes did

Symptom: the wake deck at slow_cold stopped on 'timestep too small' 0.35 ns into a CLK edge (400.35 ns with START launched 0.2 ns after its edge), ngspice naming xpg.start_held or xpg.start_set_b. The model bench's logic deck and the transfer deck's mismatch sample 10 stopped the same way. The design review took the cause to be the floating stack nodes of pgate's START and SLEEP samplers.

Cause: not those nodes. Each change below was run alone on the first 1.5 µs of the slow_cold wake deck (launch 0.2 ns), with pgate as it stood before this entry:
- a resistor from every stack node of every pgate gate to its rail, as a keeper: 10 GΩ stopped at 650 ns, 1 GΩ at 650 ns, 100 MΩ at 950 ns;
- `.option rshunt` on every node: 10 GΩ 750 ns, 1 GΩ 400 ns, 100 MΩ 650 ns, 10 MΩ 550 ns;
- KLU 400 ns, vntol 1e-4 400 ns, gmin 1e-10 400 ns, trapezoidal integration 750 ns, trtol 5, 3 and 2 at 750 ns, 1,150 ns and (in the full deck) 950 and 1,450 ns;
- a CLK with tanh edges and no breakpoint 550 ns, CLK edges of 2 ns 450.75 ns;
- MOS decoupling capacitors replaced by ideal ones 400 ns; the header shorted, through 1.5 µs; pgate alone with the sequencer's cells replaced by resistors, through 1.5 µs.
No shunt or keeper moved the stop for good, not even 10 MΩ on every node, so no node is left undriven at the stop. The node ngspice names is pgate's first internal node, because the deck lists pgate first, and the Newton iteration of the whole circuit failed there. The stop needs pgate and the domain's kit cells switching together at -40 °C, and it comes on the step that the integrator stretches to about 0.4 ns inside an edge, after three doublings from the edge's breakpoint. From there no shorter step recovers.

Fix: every edge of the bench clock is drawn as five straight segments (benches/clock.inc). Each segment's corner is a breakpoint, so no step inside an edge exceeds 0.2 ns, while the steps between edges stay long. The whole 10.8 µs wake deck at slow_cold (launch 0.2 ns, ngspice on the deck that signoff wrote) then ran through in 679 s with the deck's step limit at 2 ns: 0 errors, 0 unknown levels, 3 conversions, power-up 100.8 ns, droop 3.08%. A step limit of 0.25 ns alone also ran through (1,251 s, same figures), and trtol 1 alone stopped at 10,100.5 ns. pgate's samplers are kept as they were. Note that ngspice holds trtol at 1 in every deck with an XSPICE device (the d_cosim decks), so there an option line of trtol changes nothing.

## 49 Operating point of the sleep state failed for a mismatch sample at slow_cold

Symptom: the transfer deck's mismatch sample 6 at slow_cold found no operating point by any method (gmin stepping, source stepping, the transient operating point), with or without the 1 TΩ shunt of entry 47, so it gave no held output. The model bench's logic deck failed the same way at slow_cold.

Cause: with RST_N low from t = 0 the operating point is the sleep state, in which pgate's latches, the collapsed sequencer domain and the floating storage nodes are held only by leakage at -40 °C, and for some mismatch draws Newton finds no solution from any start.

Fix: every whole-macro deck with pgate at transistor level starts from zero (uic), as at power-on with RST_N low, the state that the datasheet requires at power-on. The macro reaches its sleep state by itself within a few nanoseconds. Sample 6's first held output is then -238.274 mV with the shunt and -238.276 mV without it, and the nominal deck gives -244.8037 mV from zero against -244.8035 mV from the operating point (ngspice on the deck that signoff wrote, first conversion). The function deck at slow_cold gives the same span (489.077 mV) and runs in 2 min 39 s, where it took 6 min through gmin stepping. The 1 TΩ shunt is taken out of benches/seq_cosim.inc. Measures of a crossing start after 200 ns, past the power-on transient, in which outputs of the drivers cross mid-rail for a fraction of a nanosecond.

## 50 Model bench and flow gave no value under a path with a space

Symptom: in a clone under "/tmp/space test", model_gain and model_power had no value ("Could not find include file"), and flow/run.sh stopped on "PLATFORM variable not set".

Cause: benches/model/run.py wrote absolute .include paths, which ngspice cuts at a space. The stock flow's makefiles split DESIGN_CONFIG and VERILOG_FILES at white space, its synth.sh calls realpath on the work folder, and OpenROAD's source command splits its argument.

Fix: the model bench writes every include relative to its run folder and stops with a message naming any path that would still hold a space. When the project's path holds a space, flow/run.sh reads the project through a link in /tmp, works in a folder there and moves that folder to build/flow on exit. In such a folder the model bench at tt gave 0.035%, the flow 0 violations (setup 8.601 ns, hold 0.107 ns), and startup, seq, seqcases and the core bench ran (`signoff sim` of each). A whole `signoff run` there was not made.

## 51 pgate's pass delays outside the flow's constraints

Symptom: pgate's bench, run on the sequencer's gate netlist, measured pass delays of 0.133 ns (CLK rising into the clock tree's root buffer, fast_hot) to 0.885 ns (START falling, slow_cold), against the 0.25 to 0.70 ns in flow/giraz_seq.sdc.

Cause: the earlier block bench loaded CLK_SEQ with an assumed 100 fF and timed only the rising CLK and START edges. The routed clock port drives one buffer (about 9 fF with its net), and the 74 fF pads on START_SEQ and KEEP_SEQ, sized to match the assumed 100 fF, make the request passes the slowest, their falling edges most of all.

Fix: pgate's bench times every pass edge in signoff (benches/pgate.sp, rows pgate_pass_min and pgate_pass_max), and the constraints take 0.12 and 0.90 ns. The flow then met hold with 0.048 ns at the fast corner (`sh flow/run.sh`). The pads are left as they are; resizing them would narrow the spread and save hold buffers.

## 52 Power-on with RST_N high woke the macro

Symptom: with VDD ramped from 0 V over 10 µs and RST_N following VDD, pgate at slow_cold came up awake at 0.75 V without a START, powered the domain without resetting it and passed PD, AZ1 and TRK transitions to drv until the domain happened to raise SLEEP at 10.2 µs. At fast_hot it came up asleep (ngspice on benches/pgate_poweron.sp with RST_N changed).

Cause: the ASLEEP and RUN latches have no power-on state of their own.

Fix: RST_N must be held low until VDD is within its range, which the datasheet now requires. benches/pgate_poweron.sp ramps VDD with RST_N low and finds every output, VDD_SEQ and RST_SEQ_N at its sleep value at slow_cold and fast_hot (row pgate_poweron).

## 53 A runt between the wake check's samples passed

Symptom: a 3 ns pulse on an isolated output, placed between two of the wake check's samples, gave 0 errors.

Cause: benches/post/wake_check.py read each output once a cycle, 45 ns after the rising edge, while every handover of pgate (wake, RUN, sleep entry) comes at a falling edge.

Fix: the check takes each output's minimum and maximum in every half cycle, after 2 ns for its own edge, and fails any excursion outside the levels before and after. tests/test_wake_check.py holds the 3 ns runt, which now fails.

## 54 Wake scenarios picked up each other's request times

Symptom: in the first split of the wake deck, a scenario's run launched its requests at the times written for another scenario.

Cause: ngspice reads every .param line, also those in a branch of .if that is not taken, so a time defined in two branches took its last definition whatever the scenario.

Fix: every request time has a name of its own, and .if chooses only the sources. signoff also needs {scenario} in braces outside a .param line, which `.csparam scenario = {scenario}` gives.

## 55 One wake deck for every case took up to half an hour

Symptom: the 10.8 µs wake deck ran 13 to 32 minutes a launch at fast_hot, and more when RST_N's cases were added.

Cause: every case ran one after another in one deck, at transistor level with pgate and the sequencer's kit cells.

Fix: the deck is split into four scenarios by a parameter of its bench, each from power-on and ending once its last conversion has opened SIG (scenario 3 at its sleep entry). RST_N's two scenarios do not depend on where START falls in the cycle, so they run at one launch; the two race scenarios run at both.

## 56 Linearity over mismatch came from the offset that stage 3 swings about

Symptom: the transfer deck's mismatch samples at slow_cold gave 0.83 to 1.67% against a nominal 0.94%, and the chain bench (stage 1 auto-zeroed in DC) 0.66 to 1.59% over 30 samples, mean + 3σ 1.81%, with the deviation correlating with the differential at D3 (0.87).

Cause: with one group of devices at a time given its mismatch (the kit's mm_ok instance parameter), D3's sigma of 20.7 mV came from stage 2's pair (12.0 mV) and tails (10.4 mV), stage 3's pair (10.4 mV) and tails (6.0 mV) and stage 1's pair (7.9 mV), about 55% of the variance from stage 2, 32% from stage 3 and 13% from stage 1's residue. The clamp cancels it only as a shift, so at full scale stage 3 swings about a shifted point and its bleed leaves saturation on one side. With the bleed replaced by an ideal source, the nominal chain figure fell from 0.68 to 0.38%.

Fix: entries 57 to 60 give the attempts; the design kept is entry 60.

## 57 Larger stage 2 and 3 devices made linearity worse

Symptom: tails of four times the area, and pairs twice as wide, gave a chain mean + 3σ of 2.25 and 2.63% at slow_cold, against 1.80%.

Cause: the tails cannot grow without stacked units, and stacks left them -4.5 and -17.3 mV of V_DS at slow_hot; wider pairs raise gm, so the gain and stage 3's swing rise and the bleed goes further into triode (27 mV at slow_cold). A tail drawn as one 4 µm channel also copied the wrong current, because its threshold differs from NB's stacked 2 µm units.

Fix: none kept. Size changes are compared at equal gain, with the degeneration retuned.

## 58 The bleed's own size is no lever

Symptom: the bleed at two and four times its width gave the same chain figure at slow_cold, and at L = 2 µm a worse one (0.81%).

Cause: at 0.16 µA per square its V_SDSAT, about 90 mV at slow_cold, sits at the weak-inversion floor; a longer bleed raises it.

Fix: none kept.

## 59 A tap on stage 3's load for its auto-zero took V_DS from its pair

Symptom: with stage 3's gates tied during AZ1 to a tap 80, 70 and 60% down its load instead of to D3, the pair's V_DS margin at fast_hot fell from 2 to -76, -108 and -135 mV.

Cause: the tap sits above D3, so the stored gate level, and with it the sources, rose, where the pair needed them lower.

Fix: none kept; the gates are tied to their own drains.

## 60 Stage 3's offset storage moves headroom from its pair to its tails

Symptom: series capacitors ahead of stage 3, with each gate tied to its own drain during AZ1, cut D3's sigma from 20.7 to 3.2 mV and the chain's mean + 3σ to 0.76% at slow_cold, but cost 5.6% of gain, and the pair's V_DS margin at fast_hot fell from 53.6 to 15 mV.

Cause: the capacitors form a divider near 0.945 with stage 3's gate, and the stored gate level is D3's instead of D2's, which takes drop2 − drop3 off the pair's V_DS and gives it to the tails.

Fix: the gain is made up in stage 2's degeneration (36.3 µm, gain near 2.11), which carries no DC, and stage 3's load grows to 84.7 µm for the bleed's V_SD at slow_cold, using the room that the storage gave the tails at slow_hot; stage 2's pair is 9 µm wide so that its tails keep V_DS at slow_hot. The pair then keeps 2.2 mV over V_DSAT at full scale at fast_hot, against the 50 mV of the plan, the bleed 11.4 mV at slow_cold against 20 mV, and the tails 17.8 mV at slow_hot against 30 mV. With the load at 81.2 µm the tails kept 29.4 mV and the pair 8.0 mV, at 3.6% less gain; the gain margin was kept instead.

## 61 One seed draws other devices when instance lines change

Symptom: the same storage design gave a chain mean + 3σ of 0.71% at slow_cold with the pair's junction areas left out and 0.686% with them.

Cause: the kit's device subcircuit takes another branch of its .if with other instance parameters, so a seed's draws land on other devices.

Fix: variants are compared with identical instance lines, or by their statistics only.

## 62 Extraction took 5% of the gain through G3's wiring

Symptom: with C_3 at 0.3 pF, the whole macro on the extracted core gave 13.49 to 15.95 V/V, about 5% under the same design on the schematic core (14.23 to 16.78 V/V), and the gain spread at tt and 105 °C reached 13.12 V/V against the 13 V/V limit (CI run of commit 7fbb7f6, stopped after its offset and transfer rows).

Cause: G3 carries 13 to 14 fF of wiring, 5.3 fF of it to the other side's G3, which counts twice for a differential signal, so the divider of C_3 fell from about 0.945 to about 0.905.

Fix: C_3 is 0.5 pF (18.26 µm square). The divider is then near 0.965 on the schematic, the core grows to 70.0 × 151.1 µm and its settling at fast_hot improves from 0.040 to 0.032%; the pair's V_DS margin at fast_hot falls to -2 mV on the chain bench.

## 63 The core broke M5.f and LU.b while the sign-off DRC passed

Symptom: a KLayout run outside this project reported two M5.f errors between C_CL and C_IN and two LU.b errors in the middle of stage 1's pair and tail (issue 25, commit ad4d566); signoff's DRC and the kit's own deck (run_drc.py, maximal set) reported none.

Cause: the cmim's Metal5 plate overlaps its square by 0.6 µm, so with C_IN 1.7 µm above C_CL the two plates, both wider than 10 µm, ran 0.5 µm apart for 27 µm against 0.6 µm. The core's only substrate ties were the footers', below the resistor array, more than 20 µm from stage 1's centre.

Fix: C_IN sits 1.9 µm above C_CL (0.7 µm between plates), and a p+ tie row as wide as stage 1's tail runs between its pair and its tail, on VSS. The core grows to 70.0 × 154.0 µm.
