* wake: pgate and the sequencer in kit cells through wakes, races and resets

.include circuits/drv.spice
.include circuits/pgate.spice
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Asleep at -40 C the collapsed domain's nodes connect only through devices
* that are off, and the kit's OSDI devices take no gmin, so the operating point
* fails. The run starts from zero instead (uic), as at power-on, with RST_N low.
* Trapezoidal integration with a loose reltol stalled at a falling clock edge
* in pgate's START sampler; second-order gear at the signoff reltol runs
* through (docs/failures.md, entry 47).
.option maxord=2

* ---- requests ------------------------------------------------------------------------------
* Rising CLK edges lie at 50 + 100k ns, and every request is launched {launch} ns
* after one. Each START is one cycle long.
*   A  wakes the macro at 300 ns; its read window ends and SLEEP rises at 3250 ns
*   B  comes in the cycle that SLEEP rises, so the domain stays powered
*   C  comes in the cycle after SLEEP rises (6250 ns), so it wakes the macro at 6400 ns
*   C2 comes during C's power-up and must be ignored
*   KEEP rises during C and falls just before its window ends at 9350 ns
*   D  wakes the macro at 10000 ns, and RST_N falls during its power-up
.param t_a  = {250n   + launch*1n}
.param t_b  = {3250n  + launch*1n}
.param t_c  = {6350n  + launch*1n}
.param t_c2 = {6550n  + launch*1n}
.param t_k1 = {6650n  + launch*1n}
.param t_k0 = {9250n  + launch*1n}
.param t_d  = {9950n  + launch*1n}
.param t_r0 = {10150n + launch*1n}
.param t_r1 = {10350n + launch*1n}

VCLK  CLK   0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
VRST  RST_N 0 pwl(0 0 {150n + launch*1n} 0 {151n + launch*1n} {vdd}
+                 {t_r0} {vdd} {t_r0 + 1n} 0 {t_r1} 0 {t_r1 + 1n} {vdd})
VSTA  START 0 pwl(0 0
+                 {t_a}  0 {t_a  + 1n} {vdd} {t_a  + 100n} {vdd} {t_a  + 101n} 0
+                 {t_b}  0 {t_b  + 1n} {vdd} {t_b  + 100n} {vdd} {t_b  + 101n} 0
+                 {t_c}  0 {t_c  + 1n} {vdd} {t_c  + 100n} {vdd} {t_c  + 101n} 0
+                 {t_c2} 0 {t_c2 + 1n} {vdd} {t_c2 + 100n} {vdd} {t_c2 + 101n} 0
+                 {t_d}  0 {t_d  + 1n} {vdd} {t_d  + 100n} {vdd} {t_d  + 101n} 0)
VKEEP KEEP  0 pwl(0 0 {t_k1} 0 {t_k1 + 1n} {vdd} {t_k0} {vdd} {t_k0 + 1n} 0)

* ---- always-on control and the sequencer domain --------------------------------------------
VDD   VDD   0 {vdd}
XPG   VDD 0 VDD_SEQ CLK RST_N START KEEP
+     CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+     PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID pgate
XSEQ  CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ VDD_SEQ 0 giraz_seq

* ---- phase drivers and their loads, VALID pin ----------------------------------------------
XD    VDD 0 PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+     PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B drv
CPD   PD     0 100f
CPDB  PD_B   0 1.5p
CA1   AZ1    0 30f
CA1B  AZ1_B  0 30f
CAC   AZC    0 30f
CACB  AZC_B  0 30f
CZE   ZERO   0 40f
CZEB  ZERO_B 0 40f
CSI   SIG    0 40f
CSIB  SIG_B  0 40f
CTR   TRK    0 100f
CTRB  TRK_B  0 100f
CVAL  VALID  0 50f

.control
set num_threads=1
save CLK START KEEP RST_N PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID VDD_SEQ RST_SEQ_N CLK_SEQ
tran 0.5n 10.8u uic

* ---- waveforms for the cycle check ---------------------------------------------------------
* Column order is the post script's: time and value for each vector.
wrdata wake.txt v(CLK) v(START) v(KEEP) v(RST_N) v(PD_IN) v(AZ1_IN) v(AZC_IN) v(ZERO_IN) v(SIG_IN) v(TRK_IN) v(VALID) v(VDD_SEQ) v(RST_SEQ_N) v(CLK_SEQ)
.endc
.end
