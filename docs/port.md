# giraz design notes

## 1 Partition

The macro is split where the signal changes impedance or timing, so that each block can be simulated alone with its real neighbours as loads. The table below lists the blocks, their files and their measured share of the supply current at the typical corner.

| block | file | contents | current at tt |
|---|---|---|---|
| bias | circuits/bias.spice | constant-gm core, rppd R_B of 9.9 kΩ, latch start-up, power-down switches | 19.8 µA |
| drv | circuits/drv.spice | true and complement buffers for the six phases, minimum length | switching only |
| insw | circuits/insw.spice | NMOS ZERO and SIG switches with half-size dummies | none |
| stage1 | circuits/stage1.spice | NMOS pair, 9.8 kΩ loads, 85 µA tail, PMOS auto-zero switches | 85 µA |
| stage2 | circuits/stage2.spice | degenerated NMOS pair, split 10 µA tails | 20 µA |
| stage3 | circuits/stage3.spice | degenerated NMOS pair, split 15 µA tails | 30 µA |
| clamp | circuits/clamp.spice | 1 pF clamp capacitors, PMOS switches to VCLAMP | none |
| sfsh | circuits/sfsh.spice | NMOS followers, 15 µA sinks, bootstrapped hold switches, C_H, boost reference | 35.7 µA |
| core | circuits/core.spice | C_IN, the three stages and the clamp | |
| giraz | circuits/giraz.spice | every analog block, with estimated wire loads | |

The sequencer (rtl/giraz_seq.sv) runs beside the analog part in every whole-macro testbench, through ngspice's d_cosim under Icarus.

## 2 Gain split

Each stage inverts, so stage 3 is crossed to the clamp capacitors, and OUTP − OUTN = +G·(INP − INN). Stage 1 is a plain pair whose gain is gm·R_L, because it runs in unity feedback during auto-zero and must stay stable there. Stages 2 and 3 are degenerated through a resistor between split tails. That resistor carries no DC current, so degeneration costs no headroom. Stage 2's input devices are narrow, for a V_GS that keeps their own V_DS at full scale at fast_hot. Stage 3's are sized between that need and its linearity when cold, which still misses the linearity limit at slow_cold (docs/failures.md, entry 10).

## 3 Currents

Every tail and sink is a copy of one unit (sg13_lv_nmos 2/2 µm, 5 µA at tt) on the constant-gm bias, so a stage's gm follows 1/R_B and its gain follows a ratio of rppd resistors to first order. Each tail and sink sits on a minimum-length footer that PD_B opens, because long devices in this kit still pass a few percent of their current with the gate at VSS. A temperature-flat current was rejected because gm then moves by ±20% over temperature.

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
