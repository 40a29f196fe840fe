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
