* ============================================================================
* clock.inc
* Bench clock, 10 MHz with 1 ns edges
* ============================================================================

* Rising edges at 50 + 100k ns, falling edges at 100 + 100k ns. Each edge is
* drawn as five straight segments: every corner of a PWL source is a
* breakpoint, where ngspice restarts with a short step. With a plain pulse
* source the step grew to 0.4 ns in mid-edge, and with pgate and the kit's
* cells switching the run stopped there on 'timestep too small' at slow_cold
* (docs/failures.md, entry 48).
VCLK  CLK  0  pwl(0      0
+                 50n    0          50.2n  {0.2*vdd}  50.4n  {0.4*vdd}
+                 50.6n  {0.6*vdd}  50.8n  {0.8*vdd}  51n    {vdd}
+                 100n   {vdd}      100.2n {0.8*vdd}  100.4n {0.6*vdd}
+                 100.6n {0.4*vdd}  100.8n {0.2*vdd}  101n   0
+                 150n   0) r=50n
