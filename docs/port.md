# giraz design notes

## 1 Partition

The macro is split where the signal changes impedance or timing, so that each block can be simulated alone with its real neighbours as loads. The table below lists the blocks, their files and their share of the supply current at the typical corner.

| block | file | contents | current at tt |
|---|---|---|---|
| bias | circuits/bias.spice | cascoded constant-gm core of 2/2 µm units (K = 8), rppd R_B, bleed reference, latch start-up, power-down switches | about 37 µA (sum of its branch currents in the bias bench) |
| drv | circuits/drv.spice | true and complement buffers for the six phases, minimum length | switching only |
| insw | circuits/insw.spice | NMOS ZERO and SIG switches with half-size dummies | none |
| stage1 | circuits/stage1.spice | NMOS pair, 9.8 kΩ loads, 17-unit tail, PMOS auto-zero switches | 75 µA (bias bench) |
| stage2 | circuits/stage2.spice | degenerated NMOS pair, split 10 µA tails | 20 µA |
| stage3 | circuits/stage3.spice | degenerated NMOS pair, split 15 µA tails, PMOS bleeds carrying 40% of each tail | 30 µA |
| clamp | circuits/clamp.spice | 1 pF clamp capacitors, PMOS switches to VCLAMP | none |
| sfsh | circuits/sfsh.spice | NMOS followers, 15 µA sinks, bootstrapped hold switches, C_H, boost reference | 35.7 µA |
| core | circuits/core.spice, layout/core.py | C_IN, the three stages, stage 3's offset storage (C_3 0.5 pF and PMOS switches a side) and the clamp, drawn and extracted | |
| giraz | circuits/giraz.spice | every analog block, with estimated wire loads outside the core | |

The sequencer (rtl/giraz_seq.sv) runs beside the analog part in every whole-macro testbench, through ngspice's d_cosim under Icarus, except in the sleep testbench. There its gate netlist, synthesised by Yosys into the kit's standard cells, is simulated at transistor level, because its leakage is part of the sleep current.

## 2 Gain split

Each stage inverts, so stage 3 is crossed to the clamp capacitors, and OUTP − OUTN = +G·(INP − INN). Stage 1 is a plain pair whose gain is gm·R_L, near 4.8, because it runs in unity feedback during auto-zero and must stay stable there. Stages 2 and 3 are degenerated through a resistor between split tails, for gains near 2.11 and 2.18 gate to drain, and stage 3 sees D2 through a capacitive divider near 0.945 (section 2a). That resistor carries no DC current, so degeneration costs no headroom. The blocks after the chain pass 0.70 to 0.75 of its gain, so the chain gives about 21 V/V at tt for 15.6 V/V at the output.

Stage 3 swings about 150 mV a side at full scale whatever its gain, so its linearity is set by how much of its tail current that swing steers. PMOS bleeds carry about 40% of each tail into the loads' nodes, so the loads can be larger for the same drop and the pair steers less (ΔI/I at most 0.39 at slow_cold). The bleeds copy their own reference in the bias, a PMOS diode at 0.16 µA per square, because on the core's denser mirror gate they left saturation at full scale at slow_cold. The stage 3 pair is 4/0.5 µm, because in this kit the shorter device keeps more V_GS − V_DSAT, which sets the pair's V_DS at full scale at fast_hot.

## 2a Stage 3 offset storage

The offsets of stages 2 and 3, with what stage 1 leaves at D1, reach D3 with a sigma near 21 mV at slow_cold. The clamp removes them only as a shift, so at full scale stage 3 used to swing about a shifted point, and one side of its bleed left saturation: linearity over mismatch reached 1.67% at slow_cold. Stage 3 therefore stores its input offset too. Each of its gates sees D2 through a 0.5 pF capacitor (C_3) and is tied to its own drain by a PMOS switch on AZ1, with a half-size dummy and an n-well at that side's D3, as in stage 1. The capacitors store stage 2's offset and stage 1's residue, and only A3/(1 + A3) of stage 3's own offset is left at D3, so D3's sigma falls to about 3 mV. AZ1 opens a cycle before AZC, so the clamp stores the switches' charge and the capacitors' kT/C.

The stored gate level is D3's, not D2's, so the pair's V_DS at full scale loses drop2 − drop3 and the tails gain it. The loads (43.2 kΩ, 84.7 µm) take that room at slow_hot for the bleed's V_SD at slow_cold, stage 2's degeneration (36.3 µm) makes up the divider's gain, and stage 2's pair is 9 µm wide so that its tails keep their V_DS at slow_hot. At full scale the pair's V_DS then lies 2 mV under V_DSAT at fast_hot, the bleed keeps 9 mV at slow_cold and the stage 3 tails 18 mV at slow_hot, under the plan's 50, 20 and 30 mV (chain bench, docs/failures.md, entries 60 and 62).

## 3 Currents

Every tail and sink is a copy of one unit (sg13_lv_nmos 2/2 µm, about 4.4 µA at tt, so stage 1's 17 units carry 75 µA) on NB, a diode fed by a PMOS copy of the constant-gm core's current. Each tail and sink sits on a minimum-length footer that PD_B opens, because long devices in this kit still pass a few percent of their current with the gate at VSS.

The core is cascoded, so its current moves less than 0.4% from 1.08 to 1.32 V. The K side's NMOS cascode takes its gate from a replica branch at half the current, because a gate stacked on XM1 left the core's cascodes in triode at slow_hot. The tails stay single units, so the stage currents still move 6 to 11% with the supply, which moves the gain 2 to 8% (docs/sweeps.md).

The core is built of long 2/2 µm units in series pairs, denser than stage 1's fingers. Its current then rises with temperature a little faster than constant gm needs, which makes up for stage 1's output conductance and tail, both of which lose gain when hot. A core built of stage 1's own fingers at stage 1's density held stage 1's gm constant, but left the whole gain 1.34 times higher cold than hot (docs/failures.md, entry 24).

## 4 Auto-zero

Stage 1 stores its offset on C_IN (input offset storage) while AZ1 ties each gate to its drain. The AZ1 switches are PMOS, because G and D1 sit 0.3 to 0.5 V below VDD, and each shares an n-well with its dummy that is tied to its own D1, which removes the body effect. The clamp then stores the output of the whole chain with the input at zero (output offset storage). Because AZ1 opens one cycle before AZC, the clamp also stores stage 1's switch charge and kT/C. The difference between the clamped output and the output with signal is correlated double sampling of the whole chain, so the residual offset is set by what follows the clamp: the follower's V_GS mismatch, its sinks and the hold switch charge.

## 5 Hold switch and bootstrap

The follower output lies between 0.32 and 0.66 V over the corners. A plain NMOS hold switch with its gate at 1.08 V has little overdrive at the top of that range at slow_cold, and a CMOS pair leaves a dead band, so the hold switch gate is bootstrapped during track. The bootstrap capacitor is charged to two diode drops (0.73 V at fast_hot to 0.95 V at slow_cold) instead of VDD, so no two terminals of the hold switch see more than 1.65 V. The boost is largest at slow_cold, where the switch needs it, and smallest at fast_hot, where the output sits highest.

## 6 Sequence

One conversion takes 19 cycles of the 10 MHz clock from the START that finds the macro asleep. The table below gives the cycle at which each event happens.

| cycle | event |
|---|---|
| 0 | PD released, AZ1, AZC and ZERO closed |
| 9 | AZ1 opens |
| 10 | AZC opens |
| 11 | ZERO opens |
| 12 | SIG and TRK close |
| 18 | TRK opens (hold), VALID rises |
| 19 | SIG opens, PD asserted unless KEEP |
| 29 | VALID falls, end of the read window |

TRK closes only at cycle 12, once the clamp has held X at VCLAMP, so the bootstrapped switch never sees the clamp node's sleep level. VALID falls 1 µs after power-down, because the held output is only guaranteed for that long. While KEEP is high the macro stays awake and the gated clock runs, so a START begins a conversion at once. KEEP falling with no START pending asserts PD. The clock gate is also enabled while the reset synchroniser is still asserted, so a single START after RST_N is released is not lost.

## 7 Core layout

layout/core.py draws the core with the kit's PCells in 70.0 × 154.0 µm (10,782 µm²) and writes build/gds/core.gds, which is never committed. The two sides are mirror images about the vertical axis. C_IN sits above C_CL in a 2 × 2 block, each pair side by side, with the gate plates brought down the axis on Metal3 and stage 3 crossed to the clamp capacitors on Metal4. The stage 1 pair is one row AABBBBAA with a tied dummy finger at each end, over a substrate tie row as wide as stage 1's tail, which keeps stage 1 within the 20 µm of LU.b from a tie; the other ties stand beside the footers. C_IN's Metal5 plates stand 0.7 µm from C_CL's, where M5.f asks 0.6 µm beside plates wider than 10 µm. The stage 2 and 3 pairs are ABBA halves with dummies. Stage 3's switches and dummies sit in one row under the resistor array, each side in its own n-well at its own D3, and the two C_3 sit side by side below it. G3P and G3N drop on Metal3 in the gap between the array and the rows, and AZ1 and AZ1_B run on the outermost columns, beside D3 and away from D2, because a kick on D2 as the switches open would be stored on C_3.

Every load and both degeneration resistors are drawn as two series halves at mirrored places about the axis, in the order D1N, D1P, S3, S2, D2N, D2P, D3N, D3P from the axis outwards with a dummy at each end, so each load pair is interdigitated P N | N P. Every via of the resistor array sits at the resistors' upper ends, in a band above the first row, and each end leaves on its own Metal4 track. No row's Metal2 reaches that band, so a change of row heights cannot put a track on a via stack. The pair rows order their tracks S P, D P, VSS, D N, S N, so no P track runs beside an N track, and a supply column stands between any two drain columns. Every port is labelled on metal in the top cell.

A series pair has one end at VDD and one at its drain, so the end connections cannot be mirrored exactly. Each P drain leaves from its outer half and each N drain from its inner half, and the N exit track is about 2 µm longer. The residual offset's mean moved from about −10 µV to about +27 µV with this layout (offset bench, 30 samples at each end).

The table below gives each signal net's extracted capacitance to everything, from `signoff extract signoff/core.toml core` on the layout of this commit, beside the estimates that the schematic carried before the core was drawn.

| net | extracted, P side | extracted, N side | estimate |
|---|---|---|---|
| AP, AN | 12.2 fF | 12.2 fF | 20 fF |
| GP, GN | 15.1 fF | 14.8 fF | 5 fF |
| D1P, D1N | 30.0 fF | 28.6 fF | 8 fF |
| D2P, D2N | 33.5 fF | 33.1 fF | 8 fF |
| G3P, G3N | 14.5 fF | 13.7 fF | |
| D3P, D3N | 54.0 fF | 53.6 fF | 10 fF |
| XP, XN | 8.7 fF | 8.7 fF | 10 fF |
| S2P, S2N | 18.5 fF | 17.4 fF | |
| S3P, S3N | 22.9 fF | 22.7 fF | |

The largest couplings are between a drain and the source of the same device (D3 to S3 near 8 fF, D2 to S2 near 7.9 fF), which act as extra drain-source capacitance. D1P to D1N is 5.4 fF and G3P to G3N 5.4 fF. G3P couples 1.74 fF to S3P against 0.16 fF from G3N to S3N, because the pair row's G3P gate track runs nearest the S3P track, a small gain mismatch against C_3's 500 fF.
