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
* through (docs/failures.md, entry 47). At slow_cold the run still stopped
* 0.35 ns into a CLK edge until the clock's edges were drawn in segments
* (benches/clock.inc, entry 48). With those edges the run needs no trtol of
* its own, and ngspice's default of 7 takes about a quarter fewer time points
* than the 2 of earlier decks, with the same figures at slow_cold.
.option maxord=2

* ---- requests ------------------------------------------------------------------------------
* Rising CLK edges lie at 50 + 100k ns, and every request is launched {launch} ns
* after one. Each START is one cycle long. Every scenario starts from power-on
* with RST_N low and holds only its own cases, so that one run stays near
* 10 minutes. A run ends once the last conversion has opened SIG, except in
* scenario 3, which goes on to the sleep entry.
*   1  A wakes the macro at 300 ns and converts. B comes in the cycle in which
*      SLEEP rises at the end of A's read window, so the domain stays powered
*      and converts again.
*   2  A converts with KEEP, which rises at the domain's first step and falls
*      just before the window ends. C comes in the cycle after SLEEP rises and
*      wakes the macro at 3400 ns. C2 comes during C's power-up and must be
*      ignored.
*   3  A wakes the macro, and RST_N falls during its power-up, before RUN. The
*      START after RST_N rises wakes the macro at 700 ns and converts.
*   4  A wakes the macro, and RST_N falls in cycle 14 with SIG closed. The
*      START after RST_N rises wakes the macro at 2100 ns and converts.

* ngspice reads every .param, also those in a branch of .if that is not taken,
* so each time has a name of its own and only the sources are chosen.
.param t_a  = {250n   + launch*1n}
.param t_b  = {3250n  + launch*1n}
.param t_k1 = {550n   + launch*1n}
.param t_k0 = {3150n  + launch*1n}
.param t_c  = {3350n  + launch*1n}
.param t_c2 = {3550n  + launch*1n}
.param t_d0 = {351n   + launch*1n}
.param t_d1 = {551n   + launch*1n}
.param t_d2 = {650n   + launch*1n}
.param t_m0 = {1760n  + launch*1n}
.param t_m1 = {1960n  + launch*1n}
.param t_m2 = {2050n  + launch*1n}

.if (scenario == 1)
VRST  RST_N 0 pwl(0 0 {150n + launch*1n} 0 {151n + launch*1n} {vdd})
VSTA  START 0 pwl(0 0
+                 {t_a}  0 {t_a  + 1n} {vdd} {t_a  + 100n} {vdd} {t_a  + 101n} 0
+                 {t_b}  0 {t_b  + 1n} {vdd} {t_b  + 100n} {vdd} {t_b  + 101n} 0)
VKEEP KEEP  0 0
.csparam tstop = 5.3u

.elseif (scenario == 2)
VRST  RST_N 0 pwl(0 0 {150n + launch*1n} 0 {151n + launch*1n} {vdd})
VSTA  START 0 pwl(0 0
+                 {t_a}  0 {t_a  + 1n} {vdd} {t_a  + 100n} {vdd} {t_a  + 101n} 0
+                 {t_c}  0 {t_c  + 1n} {vdd} {t_c  + 100n} {vdd} {t_c  + 101n} 0
+                 {t_c2} 0 {t_c2 + 1n} {vdd} {t_c2 + 100n} {vdd} {t_c2 + 101n} 0)
VKEEP KEEP  0 pwl(0 0 {t_k1} 0 {t_k1 + 1n} {vdd} {t_k0} {vdd} {t_k0 + 1n} 0)
.csparam tstop = 5.4u

.elseif (scenario == 3)
* RST_N falls 1 ns after the first rising edge of the power-up, once START has fallen
* Mid-run RST_N edges are drawn in five segments, as the clock's, because a
* single 1 ns ramp stopped ngspice in mid-edge at fast_hot (entry 48).
VRST  RST_N 0 pwl(0 0 {150n + launch*1n} 0 {151n + launch*1n} {vdd}
+                 {t_d0} {vdd} {t_d0 + 0.2n} {0.8*vdd} {t_d0 + 0.4n} {0.6*vdd} {t_d0 + 0.6n} {0.4*vdd} {t_d0 + 0.8n} {0.2*vdd} {t_d0 + 1n} 0
+                 {t_d1} 0 {t_d1 + 0.2n} {0.2*vdd} {t_d1 + 0.4n} {0.4*vdd} {t_d1 + 0.6n} {0.6*vdd} {t_d1 + 0.8n} {0.8*vdd} {t_d1 + 1n} {vdd})
VSTA  START 0 pwl(0 0
+                 {t_a}  0 {t_a  + 1n} {vdd} {t_a  + 100n} {vdd} {t_a  + 101n} 0
+                 {t_d2} 0 {t_d2 + 1n} {vdd} {t_d2 + 100n} {vdd} {t_d2 + 101n} 0)
VKEEP KEEP  0 0
.csparam tstop = 3.9u

.elseif (scenario == 4)
VRST  RST_N 0 pwl(0 0 {150n + launch*1n} 0 {151n + launch*1n} {vdd}
+                 {t_m0} {vdd} {t_m0 + 0.2n} {0.8*vdd} {t_m0 + 0.4n} {0.6*vdd} {t_m0 + 0.6n} {0.4*vdd} {t_m0 + 0.8n} {0.2*vdd} {t_m0 + 1n} 0
+                 {t_m1} 0 {t_m1 + 0.2n} {0.2*vdd} {t_m1 + 0.4n} {0.4*vdd} {t_m1 + 0.6n} {0.6*vdd} {t_m1 + 0.8n} {0.8*vdd} {t_m1 + 1n} {vdd})
VSTA  START 0 pwl(0 0
+                 {t_a}  0 {t_a  + 1n} {vdd} {t_a  + 100n} {vdd} {t_a  + 101n} 0
+                 {t_m2} 0 {t_m2 + 1n} {vdd} {t_m2 + 100n} {vdd} {t_m2 + 101n} 0)
VKEEP KEEP  0 0
.csparam tstop = 4.2u
.endif

* The scenario's number goes to the log. signoff also needs {scenario} written
* in braces outside a .param line, which the .if test above is not.
.csparam scenario = {scenario}

.include benches/clock.inc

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
echo wake scenario $&scenario to $&tstop s
tran 2n $&tstop uic

* ---- waveforms for the half-cycle check ---------------------------------------------------
* Column order is the post script's: time and value for each vector.
wrdata wake.txt v(CLK) v(START) v(KEEP) v(RST_N) v(PD_IN) v(AZ1_IN) v(AZC_IN) v(ZERO_IN) v(SIG_IN) v(TRK_IN) v(VALID) v(VDD_SEQ) v(RST_SEQ_N) v(CLK_SEQ)
.endc
.end
