* pgate: delays of the clock, START and KEEP passes into the running domain

* ============================================================================
* pgate.sp
* Pass delays of pgate into the sequencer domain
* ============================================================================

.include circuits/drv.spice
.include circuits/pgate.spice
.include build/rtl/giraz_seq_gates.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The run starts from zero (uic) with RST_N low, as the wake deck does,
* because the collapsed domain has no operating point at -40 C. A truncation
* limit of 2 gets the kit cells through the clock edges at slow_cold.
.option maxord=2 trtol=2

* ----------------------------------------------------------------------------
* Clock, reset and requests
* ----------------------------------------------------------------------------

* START is sampled at 300 ns, and RUN releases the domain's reset at 400 ns.
* START and KEEP then pulse twice each while the conversion is busy, moving
* 0.2 ns after a rising edge, as from logic on CLK.
.include benches/clock.inc
VRST  RST_N 0 pwl(0 0 150.2n 0 151.2n {vdd})
VSTA  START 0 pwl(0 0 250.2n 0 251.2n {vdd} 350.2n {vdd} 351.2n 0
+                 550.2n 0 551.2n {vdd} 650.2n {vdd} 651.2n 0
+                 850.2n 0 851.2n {vdd} 1050.2n {vdd} 1051.2n 0)
VKEEP KEEP  0 pwl(0 0 750.2n 0 751.2n {vdd} 950.2n {vdd} 951.2n 0
+                 1150.2n 0 1151.2n {vdd} 1250.2n {vdd} 1251.2n 0)

* ----------------------------------------------------------------------------
* Power gate and the sequencer domain
* ----------------------------------------------------------------------------

VDD   VDD   0 {vdd}
XPG   VDD 0 VDD_SEQ CLK RST_N START KEEP
+     CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+     SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+     PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN VALID pgate
XSEQ  CLK_TREE RST_SEQ_N START_SEQ KEEP_SEQ
+     PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ VDD_SEQ 0 giraz_seq

* ---- root of the domain's clock tree ----------------------------------------
* The routed block's CLK port drives one buffer (clkbuf_0_CLK) and not the
* sixteen flops of the gate netlist, so the clock pass sees that buffer and
* the port net's 6.6 fF of routing (6_final.spef). The lighter load is the
* faster pass, which bounds pass_delay_min. START and KEEP keep the gate
* netlist's loads, heavier than the routed ports' single cell, which bound
* pass_delay_max.
XROOT CLK_TREE CLK_SEQ VDD_SEQ 0 sg13g2_buf_2
CROOT CLK_SEQ  0 6.6f

* ---- phase drivers and their loads, VALID pin -------------------------------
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
save CLK START KEEP RST_N CLK_SEQ START_SEQ KEEP_SEQ VDD_SEQ RST_SEQ_N xpg.enable
tran 0.5n 1300n uic

* ---- waveforms for the pass check ------------------------------------------
* Column order is the post script's: time and value for each vector.
wrdata pgate.txt v(CLK) v(START) v(KEEP) v(RST_N) v(CLK_SEQ) v(START_SEQ) v(KEEP_SEQ)
+      v(VDD_SEQ) v(RST_SEQ_N) v(xpg.enable)
.endc
.end
