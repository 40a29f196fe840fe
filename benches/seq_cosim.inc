* ============================================================================
* seq_cosim.inc
* pgate with the sequencer in d_cosim under Icarus
* ============================================================================

* pgate is at transistor level and holds the domain in reset while asleep. The
* sequencer's Verilog state is unknown until its first clock edge under reset,
* which pgate's clock pass gives at the wake, and pgate isolates its outputs
* until then. d_cosim draws nothing from VDD_SEQ, so only pgate's header and
* decoupling load it here.

.subckt giraz_seq_cosim VDD VSS CLK RST_N START KEEP PD AZ1 AZC ZERO SIG TRK VALID

* ---- always-on control ---------------------------------------------------------------
XPG         VDD VSS VDD_SEQ CLK RST_N START KEEP
+           CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ
+           SLEEP_SEQ PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ
+           PD AZ1 AZC ZERO SIG TRK VALID pgate

* ---- sequencer domain ------------------------------------------------------------------
abridge_in  [CLK_SEQ RST_SEQ_N START_SEQ KEEP_SEQ]
+           [clk_d rst_n_d start_d keep_d]                             seq_threshold

* ports in declaration order
alogic      [clk_d rst_n_d start_d keep_d]
+           [pd_d az1_d azc_d zero_d sig_d trk_d valid_d sleep_d]     seq_logic

abridge_out [pd_d az1_d azc_d zero_d sig_d trk_d valid_d sleep_d]
+           [PD_SEQ AZ1_SEQ AZC_SEQ ZERO_SEQ SIG_SEQ TRK_SEQ VALID_SEQ SLEEP_SEQ] seq_level

.model seq_threshold adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                                rise_delay=100p fall_delay=100p)
.model seq_logic     d_cosim    (simulation="ivlng" delay=100p
+                                sim_args=["$ROOT/build/rtl/giraz_seq.vvp"])
.model seq_level     dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                t_rise=1n t_fall=1n)

.ends giraz_seq_cosim
