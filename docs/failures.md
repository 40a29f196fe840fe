# Design failures

Each entry gives the symptom, the cause and the fix, in the order they were met.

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
