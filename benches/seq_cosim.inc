* ============================================================================
* seq_cosim.inc
* Sequencer in d_cosim under Icarus, with bridges
* ============================================================================

* The Verilog state is unknown until RST_N falls, because an asynchronous
* reset is edge-triggered in simulation. Start RST_N high for a few ns and then
* pull it low, so the first edge resets every flop.

.subckt giraz_seq_cosim CLK RST_N START KEEP PD AZ1 AZC ZERO SIG TRK VALID

* inputs
abridge_in  [CLK RST_N START KEEP]
+           [clk_d rst_n_d start_d keep_d]                seq_threshold

* logic, ports in declaration order
alogic      [clk_d rst_n_d start_d keep_d]
+           [pd_d az1_d azc_d zero_d sig_d trk_d valid_d] seq_logic

* outputs
abridge_out [pd_d az1_d azc_d zero_d sig_d trk_d valid_d]
+           [PD AZ1 AZC ZERO SIG TRK VALID]               seq_level

.model seq_threshold adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                                rise_delay=100p fall_delay=100p)
.model seq_logic     d_cosim    (simulation="ivlng" delay=100p
+                                sim_args=["$ROOT/build/rtl/giraz_seq.vvp"])
.model seq_level     dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                t_rise=1n t_fall=1n)

.ends giraz_seq_cosim
