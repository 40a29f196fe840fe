=====================
giraz design review
=====================

The plan was reviewed before design work by reviewers who had only the specification and the plan. The results come from one run of ``signoff run signoff/giraz.toml`` on the commit that carries this file, on schematics, unless another run is named. The table below keeps each finding with its failing case, severity, fix and the test or run that covers it, with its present result.

Findings of the first review
============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by, present result
   * - R1
     - NMOS auto-zero switches between G and D1 (both 0.3 to 0.5 V below VDD) cannot close, so stage 1 never stores its offset.
     - blocking
     - PMOS AZ1 switches with half-size PMOS dummies. Each switch shares an n-well with its dummy, tied to its own D1, to remove the body effect.
     - azloop prints the AZ1 overdrive and G minus D1 at release. Overdrive 353 mV at tt, 269 mV at slow_cold, 162 mV at slow_hot and 392 mV at fast_hot. With the n-well at VDD it was 106 mV at slow_hot. G minus D1 is below 1 µV at every corner.
   * - R2
     - Three inverting stages with straight nets give a negative gain.
     - blocking
     - Stage 3 is crossed to the clamp capacitors in the core.
     - function_tt and function, whose span is signed: +493 mV at tt, +405 to +493 mV over the four corners.
   * - R3
     - Stage 3 input devices fall into triode at fast_hot at full scale.
     - blocking
     - Every tail on the constant-gm current, drops not increasing along the chain, stages 2 and 3 degenerated, narrow input devices in stages 2 and 3 for V_GS.
     - transfer prints the smallest V_DS minus V_DSAT of the six input devices at ±15 mV: 131 mV at slow_cold, 49 mV at tt, 37 mV at slow_hot and −30 mV at fast_hot, all at stage 3, against 50 mV. Still open, together with R4: stage 3 cannot have both the drop it needs for linearity when cold and the headroom it needs when hot (docs/failures.md, entry 10).
   * - R4
     - The linearity budget left out stage 2 and was optimistic for an undegenerated pair.
     - blocking
     - Stage 2 degenerated, linearity split by stage.
     - linearity row at every corner: 0.63% at tt, 1.37% at slow_cold, 0.40% at slow_hot, 0.93% at fast_hot. Open at slow_cold, see signoff/pending.
   * - R5
     - Tails and sinks leak in power-down.
     - blocking
     - Minimum-length footers opened by PD_B under every tail and sink, drivers at minimum length.
     - sleep_current at fast_hot: 0.131 µA from the transistors.
   * - R6
     - Logic on the free-running clock breaks the sleep and average-power budgets, and d_cosim draws no current.
     - major
     - Only the kit's clock gate on the free-running clock, START on its enable, reset released in the gated domain.
     - sleep prints the logic share as a labelled Liberty estimate (0.223 µA at fast_hot, from the fast Liberty at -40 °C, whose leakage is low for 105 °C) and adds it to the row's figure: 0.354 µA.
   * - R7
     - Closing TRK at power-up overstresses the bootstrapped hold switch.
     - major
     - TRK closes at cycle 12 with SIG. The bootstrap capacitor is charged to two diode drops, not to VDD.
     - function prints the hold switch's largest voltage between any two terminals over the whole run: 1.52 V at tt, 1.55 V at slow_cold, 1.46 V at slow_hot, 1.45 V at fast_hot, against 1.65 V.
   * - R8
     - One .noise run cannot measure the clamp-instant noise.
     - major
     - Two .noise runs (clamp and sample configurations), each referred with its own gain, plus kT/C.
     - noise row at 105 °C: 53.5 µV at tt, 47.2 µV at slow_hot, 56.7 µV at fast_hot.
   * - R9
     - CI time does not close.
     - minor
     - One auto-zero and two short samples per offset sample, benches budgeted in CPU seconds.
     - Bench CPU times and the CI wall time in the README.
   * - R10
     - The clamp node budget was too tight.
     - minor
     - C_X up to 80 fF, clamp divider 0.93.
     - gain row: 13.57 to 16.51 V/V. The clamp divider measured 0.949 at tt in a core bench before the follower was enlarged for offset.
   * - R11
     - The offset total was mis-added.
     - minor
     - Total stated as three-sigma RSS plus mean, 310 µV.
     - offset row: 228 µV at -40 °C and 294 µV at 105 °C, mean magnitude plus three sigma of 30 samples.

Cases of the second review
==========================

These cases came from a second reading of the plan. The sequencer cases are checked cycle by cycle in Icarus by tests/seq/tb_seq.sv, which the project row seq_cases runs in CI (0 failed checks). With the fix of S2 removed from the sequencer it reported 62 failed checks, and with the fix of S4 removed, 5 (runs outside CI, on copies).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - covered by, present result
   * - S1
     - VALID stays high long after the held output may have drooped.
     - The sequencer stays clocked for 10 cycles after PD and drops VALID at cycle 29, 1 µs after power-down, which is the guaranteed hold time. The port table states the read window.
     - seq_cases (VALID falls at cycle 29). The function bench prints the held output's droop from hold to the end of the window: 0.1 to 0.3 µV over the four corners.
   * - S2
     - The first START after reset is lost because the reset synchroniser has no clock.
     - The clock gate is enabled while the synchronised reset is still asserted.
     - seq_cases, with a single one-cycle START 5 cycles after RST_N rises.
   * - S3
     - An ADC that connects its capacitor at VALID divides the held signal.
     - TRK is a macro port, the ADC's acquire signal, and the port table states that the 2 pF stays connected from TRK rising until the result is read.
     - Every bench loads each output with 2 pF throughout.
   * - S4
     - Releasing KEEP between conversions can leave the macro awake.
     - KEEP low while awake and idle, with no START, asserts PD and closes the clock gate.
     - seq_cases, with KEEP falling between conversions and inside the read window.
