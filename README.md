# giraz

giraz is a duty-cycled, auto-zeroed differential sense amplifier for the low-side shunt of a fuel gauge, built as an open hard macro on IHP SG13G2. A conversion wakes the bias, cancels the amplifier's offset with the input held at zero, amplifies a ±15 mV shunt voltage by a nominal 16 V/V into ±240 mV differential for an ADC, holds the result and powers the analog part down again. It runs from one supply of 1.08 to 1.32 V between -40 and 105 °C.

Offset is cancelled in three places. Stage 1 stores its own offset on its input capacitors (input offset storage), stage 3 does the same on series capacitors from stage 2, which also take stage 2's offset, and a clamp after stage 3 stores the output of the whole chain with the input at zero (output offset storage), so that the held result is a correlated double sample of the chain. docs/port.md gives the design choices and their reasons.

## 1 Block diagram

One side of the signal path is shown below. Each stage inverts, and stage 3 is crossed to the clamp capacitors, so OUTP − OUTN = +G·(INP − INN).

```
INP ─[insw: ZERO/SIG]─ A ─||C_IN 1p||─ G ─[stage1: IOS]─[stage2]─||C_3 0.5p||─ G3 ─[stage3: IOS]─||C_CL 1p||─ X ─[sfsh: SF]─[S/H]─ OUT (C_H 1p + 2 pF ADC)
INN ─┘                                                                                              VCLAMP ─[PMOS]─ X
bias (constant gm, rppd) ─ NB ─> tails of stage1..3 and follower sinks
CLK START KEEP RST_N ─[pgate]─ CLK_SEQ ... ─[giraz_seq.sv on VDD_SEQ]─ *_SEQ ─[pgate isolation]─ PD AZ1 AZC ZERO SIG TRK ─[drv]─ switches
VDD ─[pgate header PMOS]─ VDD_SEQ (internal, collapsed asleep)
```

Asleep, the sequencer's kit cells have no supply: pgate, an always-on transistor-level block, keeps the sleep state (ASLEEP), switches VDD_SEQ through a PMOS header, passes the clock only while awake, holds the domain in reset and gives the outputs their sleep values. START, sampled at a falling CLK edge, wakes the macro; pgate gives the cycle-0 outputs at once, and the sequencer takes over one cycle later at the step that the power-up took.

## 2 Ports

The macro has the ports below.

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 V | one supply: analog blocks and pgate directly, the sequencer through pgate's header (internal VDD_SEQ) |
| INP, INN | in | -20 to +20 mV about VSS | Kelvin taps of the shunt, INN on its ground side |
| VCLAMP | in | 0.95 V | clamp level from the system |
| OUTP, OUTN | out | 0.32 to 0.66 V each | held output, ±240 mV differential at full scale |
| CLK | in | 10 MHz | sequencer clock, free-running |
| RST_N | in | logic | asynchronous assert: the macro goes asleep at once; after release it stays asleep until a START |
| START | in | logic, synchronous | requests one conversion, sampled at the falling CLK edge; ignored while a conversion runs |
| KEEP | in | logic, synchronous | keeps the macro awake after a conversion; falling with no START pending powers it down |
| TRK | out | logic | high while the output tracks; the ADC's acquire signal |
| VALID | out | logic | held output valid, from hold (cycle 18) to the end of the read window (cycle 29) |

The ADC's 2 pF per side must stay connected to OUTP and OUTN from TRK rising until its result is read, because the held charge is shared between C_H (1 pF) and that load. VALID falls 1 µs after power-down, when the guaranteed hold time ends. A START launched from a rising CLK edge is sampled at the next falling edge (the wake edge), and the cycle counts of the datasheet hold from that edge.

## 3 Results

The figures below come from run J, the clean-clone CI run (`bash .ci/run`, empty HOME, ../shared beside it) of commit 4d96ff4 on 2026-12-24, unless the last column names another; commits after it change only documents and plots. Run C is `sh flow/run.sh`, and the core rows (signoff/core.toml) are run J's. In every whole-macro bench the core (C_IN, stages 1 to 3 with stage 3's offset storage, and the clamp) is the netlist extracted from its drawn layout, and the bias, drivers, input switches, follower and pgate are schematics with estimated wire loads and junction areas; the sign-off tool labels such mixed figures "on the schematic". The function, transfer, wakeup and model decks run pgate at transistor level and the sequencer in d_cosim under Icarus; the sleep, wake, pgate and model logic decks run pgate with the sequencer's gate netlist in the kit's standard cells at transistor level. Every deck with pgate starts from zero, as at power-on with RST_N low, and draws its clock edges in five segments (docs/failures.md, entries 48 and 49).

| row | limit | result | corners | run | status |
|---|---|---|---|---|---|
| function_tt, held span for ±15 mV | 390 to 570 mV | 456.1 mV | tt | J | met |
| function, held span for ±15 mV | 390 to 570 mV | 421.8 (fast_hot) to 498.3 mV (fast_cold) | all five | J | met |
| gain, best-fit slope | 13 to 19 V/V | 14.12 (fast_hot) to 16.68 V/V (fast_cold) | all five | J | met |
| linearity, deviation from the least-squares line through seven points | at most 1% | 0.23 to 0.68% (0.675% at slow_cold) | all five | J | met |
| linearity_mismatch (project row), mean + 3σ of 10 samples, seven points each | at most 1% | 0.861% at slow_cold (mean 0.723%, σ 0.046%), 0.604% at fast_cold (mean 0.497%, σ 0.036%) | slow_cold, fast_cold | J | met |
| power, active (clamp release to hold) | at most 260 µW | 231.7 µW | tt | J | met |
| offset, mean ± 3σ, 30 samples | within ±600 µV | −203 to +229 µV | tt at -40 and 105 °C | J | met |
| offset_stretch | within ±250 µV | +229 µV at 105 °C | tt | J | met (stretch) |
| noise, input-referred, one sample | at most 180 µV rms | 53.9 to 56.9 µV | tt, slow_hot, fast_hot at 105 °C | J | met (estimate from .noise plus kT/C) |
| wakeup, error of the first held output | at most 0.5% | 0.0008 to 0.0064% | all five | J | met |
| start_to_hold (project row), wake edge to VALID | at most 1,900 ns | 1,850.9 to 1,851.5 ns | all five | J | met |
| sleep_current | at most 1 µA | 0.224 µA | fast_hot | J | met |
| startup, bias within 1% | at most 800 ns | 181 to 263 ns | all five | J | met |
| stability, AZ loop phase margin | at least 60° | 98.1 to 99.4° | all five | J | met |
| core settling (signoff/core.toml) | at most 0.05% | 0.0005 to 0.032% | all five | J | met |
| core drc, lvs (signoff/core.toml) | zero errors, match | 0 errors, match, 10,782 µm² | | J | met |
| model_gain, model against transistor gain | at most 3% | 0.12 (fast_cold) to 0.28% (fast_hot) | all five | J | met |
| model_power (stretch), average at 1 kS/s | at most 1 µW | 0.486 µW | tt | J | met (model) |
| seq_cases (project row), failed sequencer checks | 0 | 0 | Icarus | J | met |
| seq_bench, reference-model bench on RTL and gates | 0 failures | 0 | Icarus | J | met |
| seq_reset, unknown outputs after reset | 0 | 0 | Icarus | J | met |
| wake_errors (project row), transistor-level wakes and races | 0 | 0, no unknown level | slow_cold, fast_hot, both launches, scenarios 1 and 2 | J | met |
| wake_reset_errors (project row), RST_N in the power-up and in cycle 14 | 0 | 0, no unknown level | slow_cold, fast_hot, scenarios 3 and 4 | J | met |
| wake_powerup, wake_reset_powerup (project rows), wake to domain running | at most 300 ns | 100.5 (fast_hot) to 101.2 ns (slow_cold) | slow_cold, fast_hot | J | met |
| wake_droop, wake_reset_droop (project rows), VDD_SEQ after a domain edge | at most 5% | 2.13 to 3.44% | slow_cold, fast_hot | J | met |
| wake_release, wake_reset_release (project rows), reset release after VDD_SEQ at 95% | at least 0 ns | 60.6 (slow_cold) to 75.3 ns (fast_hot) | slow_cold, fast_hot | J | met |
| pgate_pass_min, pgate_pass_max (project rows), CLK, START and KEEP pass delays | 0.12 to 0.90 ns | 0.133 ns (CLK rising, fast_hot) to 0.885 ns (START falling, slow_cold) | slow_cold, fast_hot | J | met |
| pgate_entry_glitch_mv (project row), AZ1, AZC, ZERO after RST_N in step 13 | at most 100 mV | 1.6 mV (slow_cold), 1.2 mV (fast_hot) | slow_cold, fast_hot | J | met |
| pgate_poweron (project row), outputs off their sleep value after a VDD ramp with RST_N low | 0 | 0 | slow_cold, fast_hot | J | met |
| gain_inn_low, linearity_inn_low (project rows), INN at -20 mV | 13 to 19 V/V, at most 1% | 16.371 V/V, 0.675% | slow_cold | J | met |
| gain_inn_high, linearity_inn_high (project rows), INN at +20 mV | 13 to 19 V/V, at most 1% | 14.122 V/V, 0.549% | fast_hot | J | met |
| bias_supply (project row), NB change from 1.08 to 1.32 V | within ±2% | 0.18 to 0.32% | all five | J | met |
| stage3_steering (project row), stage 3 ΔI/I at full scale | at most 0.45 | 0.16 to 0.37 | all five | J | met |
| gain_spread (project row), offset samples' gain, mean ± 3σ | 13 to 19 V/V | 13.58 to 17.66 V/V | tt at -40 and 105 °C | J | met |
| flow_violations, stock OpenROAD flow | 0 | 0 | slow and fast | J | met |
| flow_setup_slack, 5% derate | at least 0 ns | 8.398 ns | slow and fast | J | met |
| flow_hold_slack, 5% derate, clock pass included | at least 0 ns | 0.048 ns | slow and fast | J | met |

Both configurations end SIGNOFF PASS in run J, and signoff/pending is empty. Stage 3 now stores its own input offset on 0.5 pF series capacitors from stage 2 (docs/port.md, section 2a), which took linearity over mismatch at slow_cold from 0.83 to 1.67% (ten transfer samples of the design before it) to 0.62 to 0.79% (run J). Each transfer run prints the differentials at D2 and D3 at the end of the first auto-zero: over run J's ten slow_cold samples their sigmas are 8.4 mV and 3.0 mV. The gain is about 4% lower than before (14.74 to 17.13 V/V), because C_3 divides with stage 3's gate and G3's wiring. Over 100 samples (`make sweep-offset`, docs/sweeps.md) the offset reaches −257 to +274 µV at 105 °C, with sigmas 11 and 13% above the design before, so the stretch goal holds only for the row's 30 samples.

The planted faults are caught in the same run. The start-up kick left out of the bias fails startup. Stage 2's loads drawn at the degeneration's length fail function_tt. The clamp capacitors wired without the stage 3 crossing fail the core's LVS, AZC released before AZ1 fails seq_bench, and a sequencer that restarts its count after the power-up fails seq_cases. One planted case is a listed miss: tests/faults/pgate_reset_parallel.patch drives the domain's reset beside the isolation again (design review G2), and with it AZ1, AZC and ZERO still peak at only 1.2 to 1.8 mV after RST_N in step 13 at all five corners, as without it (`signoff sim` of pgate_entry on a patched copy, before stage 3's storage). The domain's reset reaches those outputs through the synchroniser and the output flops 0.56 ns (fast_hot) to 1.28 ns (slow_cold) after the isolation holds, so the race cannot show on this gate netlist. The patch has no fault entry, and CI does not run it.

The benches also print figures for the design review (docs/design_review.rst). The table below gives them from run J unless a row names another run.

| figure | result | corners |
|---|---|---|
| AZ1 switch overdrive with G at D1 | 173 mV (slow_hot) to 601 mV (fast_cold) | all five |
| G − D1 at AZ1 release | below 1 µV | all five |
| hold switch, largest voltage between two terminals | 1.43 to 1.55 V | all five |
| stage gains 1, 2, 3 (chain bench, stage 3 with its divider) | 4.54 to 5.04, 2.06 to 2.19, 2.07 to 2.13 | all five |
| stage 3 divider of C_3 (chain bench, schematic) | 0.961 to 0.970 | all five |
| load drops 1, 2, 3 at zero input | 0.361, 0.346, 0.336 V at tt; 0.536, 0.513, 0.492 V at fast_hot | all five |
| smallest V_DS − V_DSAT of the stage 2 and 3 input devices at full scale (rule: 50 mV) | −2.1 mV (stage 3, fast_hot) to 159 mV | all five |
| stage 3 bleed V_SD − V_SDSAT at full scale (rule: 20 mV with the 3σ offset) | 8.8 mV (slow_cold) to 209 mV | all five |
| smallest tail V_DS − V_DSAT at zero input (rule: 30 mV where the drops allow) | 17.8 mV (stage 3, slow_hot) to 494 mV | all five |
| change of stage 1's tail and gain from 1.08 to 1.32 V (bias bench) | tail 5.6 to 8.1%, gain 2.0 to 3.7%, earlier release | all five |
| whole-macro gain cold over hot (transfer bench, rule 1.15) | 1.15 (ss), 1.18 (ff) | outer four |
| asleep at transistor level: pgate with header and clamp, sequencer domain behind the header | 0.082 µA, 0.0002 µA | fast_hot |
| model stage gains 1, 2, 3 (model bench, extracted core) | 4.56 to 5.07, 2.06 to 2.19, 2.00 to 2.06 | all five |
| held output droop over the read window | 0 to 0.2 µV | all five |

signoff/pending lists every row that is not met or not built, with its reason. Nothing else is skipped. The sweeps outside CI are in docs/sweeps.md. The figure below shows the seven held outputs of the transfer bench at each corner and their deviation from the least-squares line through them, from run E, before the core's substrate tie row. It is written by docs/plot_transfer.py.

![transfer](docs/transfer.png)

The drawn core is shown below (docs/core_layout.png, written by layout/plot_core.py from the GDS that layout/core.py builds).

![core layout](docs/core_layout.png)

## 4 Use

`signoff` is a tool this project needs: it is installed on the build machines, and only its last line SIGNOFF PASS means that the macro is signed off. While rows stand in signoff/pending, a whole run ends SIGNOFF OPEN.

The two commands are:

```
make sim     # the function bench at tt: held outputs, span, gain and active power (clamp release to hold)
make test    # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

`make rtl` builds the sequencer for ngspice's d_cosim with Icarus, counts its cells with Yosys, and writes its gate netlist in SPICE for the sleep bench (rtl/gates.mk). `sh flow/run.sh` takes the sequencer through the stock OpenROAD flow on its own, and `make plots` rewrites the datasheet's plots from the last runs. `make sim` and `make test` build what they need on a fresh clone: the sequencer (`make rtl`), the core's layout (`make gds`) and a Python environment in build/venv with numpy, scipy, matplotlib and pytest from PyPI, which the Makefile puts first on PATH, because the model bench runs `python3` and needs numpy and scipy. If a pip install fails half-way, delete build/venv before the next try. On a fresh clone of commit 74fc8b9 with an empty HOME, `make sim` built the environment, the sequencer and the core's layout and ran the function bench at tt in 2 min 36 s (held span 457.0 mV, active power from clamp release to hold 231.7 µW), beside a sweep on the same machine. `bash .ci/run` installs make, Icarus and python3-venv from Debian when they are missing and runs `make test`. The flow needs the OpenROAD flow in $FLOW_HOME, and the plot tests need $PYTHON_EXE, a Python with the klayout module.

## 5 Simulation time

Every bench runs one ngspice process per corner and sample, with `set num_threads=1`. The table gives the runs of each bench in run J and the wall time of its longest run beside the others on 8 cores.

| bench | runs | longest run |
|---|---|---|
| sleep (pgate and gate netlist, 8.8 µs) | 1 | 8 min 45 s at fast_hot |
| wake (pgate and gate netlist, scenarios of 3.9 to 5.4 µs) | 12 | 7 min 9 s (slow_cold, launch 5 ns, scenario 2) |
| pgate_poweron (pgate and gate netlist, 11.2 µs ramp) | 2 | 5 min 20 s at fast_hot |
| transfer (pgate, 15.0 µs), with the input-range rows and 20 mismatch samples | 27 | 5 min 10 s at slow_hot |
| model | 5 | 4 min 2 s at slow_cold |
| pgate_entry, pgate (pgate and gate netlist) | 2 each | 3 min 42 s, 2 min 59 s at slow_cold |
| wakeup (pgate, 6.8 µs) | 5 | 2 min 42 s at fast_hot |
| function (pgate, 6.4 µs) | 5 | 2 min 35 s at tt |
| offset | 60 | 28 s at most a sample |
| flow (stock OpenROAD flow) | 1 | 1 min 8 s |
| noise, startup, azloop, bias, chain, seq, seqcases, core | 1 to 5 | seconds |

Run J took 41 min (2,437 s of wall time, 294 CPU-minutes of simulation) and ended SIGNOFF PASS for both configurations; its longest run is the sleep bench's. Run E, the same CI run of commit 74fc8b9 on 2026-12-23, took 32 min (1,919 s, 227 CPU-minutes). The same run of commit bdc8a3f later that day, which changed only documents after run E and gave run E's figures, took 45 min (2,703 s, 323 CPU-minutes), so the machine, not the design, sets most of the difference. Run F, the same CI run of commit a17255a (documents and the sweep rule changed after run E), took 30 min (1,804 s) and gave every figure of run E to the printed digit, and run G of commit eecd3ee (the layout script tidied, the same drawn shapes) took 29 min (1,752 s) with the same figures. Each CI run prints its own wall time at its end. Against run D (62 min 48 s) three changes cut it, with the same figures: the two RST_N scenarios of the wake bench run at one launch, because their cases do not depend on where START falls in the cycle (12 wake runs, not 16); the d_cosim decks keep ngspice's trtol of 7, which ngspice otherwise lowers to 1 for the whole circuit when a deck holds an XSPICE device (`set xtrtol=7` in signoff/giraz.toml, about a quarter fewer time points; held spans moved by at most 30 µV and linearity by at most 0.0013% at the five corners, `signoff sim` of each bench); and the wake deck takes the default trtol in place of its own 2. The mismatch row added 20 transfer runs.

## 6 Files

| path | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: bias, drv, insw, stage1, stage2, stage3, clamp, sfsh, pgate, and the levels above, core and giraz |
| rtl/giraz_seq.sv | the sequencer, with its make rules for d_cosim, the cell count and the gate netlist |
| model/giraz_model.py | the Python model of gain, settling, switch charge, kT/C, noise and average power |
| flow/ | the stock OpenROAD flow of the sequencer, its constraints and timing script |
| benches/ | one ngspice deck a row, the shared fixture, the d_cosim include, the post scripts and the model bench |
| layout/ | the core's layout script, its picture script and make rules |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | unit tests of the post scripts, the model and the flow figures, the sequencer benches and the planted faults |
| docs/ | the datasheet, design notes, the design failures met, and the plots with their generators |
| docs/design_review.rst | the review findings with their fixes and results |
