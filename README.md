# giraz

giraz is a duty-cycled, auto-zeroed differential sense amplifier for the low-side shunt of a fuel gauge, built as an open hard macro on IHP SG13G2. A conversion wakes the bias, cancels the amplifier's offset with the input held at zero, amplifies a ±15 mV shunt voltage by a nominal 16 V/V into ±240 mV differential for an ADC, holds the result and powers the analog part down again. It runs from one supply of 1.08 to 1.32 V between -40 and 105 °C.

Offset is cancelled twice. Stage 1 stores its own offset on its input capacitors (input offset storage), and a clamp after stage 3 stores the output of the whole chain with the input at zero (output offset storage), so that the held result is a correlated double sample of the chain. docs/port.md gives the design choices and their reasons.

## 1 Block diagram

One side of the signal path is shown below. Each stage inverts, and stage 3 is crossed to the clamp capacitors, so OUTP − OUTN = +G·(INP − INN).

```
INP ─[insw: ZERO/SIG]─ A ─||C_IN 1p||─ G ─[stage1: IOS]─[stage2]─[stage3]─||C_CL 1p||─ X ─[sfsh: SF]─[S/H]─ OUT (C_H 1p + 2 pF ADC)
INN ─┘                                                                             VCLAMP ─[PMOS]─ X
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

The figures below come from the runs named in the last column, all on 2026-12-22. Run A is `signoff run signoff/giraz.toml --only spec` of commit 5ba6dec, whose circuits are this commit's; this commit changed only bench options after it (a 1 TΩ shunt in benches/seq_cosim.inc, signoff's gear integration in the wake deck) and the wake check's droop rule (docs/failures.md, entry 47). Runs B are direct ngspice runs of the decks that run A wrote, with this commit's options, at the corners where run A stopped. Run C is `sh flow/run.sh` of this commit. The core rows (signoff/core.toml) come from the clean-clone CI run recorded for commit 876af03, and the core has not changed since. Each CI run prints its own figures, which supersede these. In every whole-macro bench the core (C_IN, stages 1 to 3 and the clamp) is the netlist extracted from its drawn layout, and the bias, drivers, input switches, follower and pgate are schematics with estimated wire loads and junction areas; the sign-off tool labels such mixed figures "on the schematic". The function, transfer, wakeup and model decks run pgate at transistor level and the sequencer in d_cosim under Icarus; the sleep, wake and model logic decks run pgate with the sequencer's gate netlist in the kit's standard cells at transistor level.

| row | limit | result | corners | run | status |
|---|---|---|---|---|---|
| function_tt, held span for ±15 mV | 390 to 570 mV | 466.5 mV | tt | A | met |
| function, held span for ±15 mV | 390 to 570 mV | 441.3 (slow_hot) to 511.2 mV (fast_cold) | all five; slow_cold 489.1 mV from B | A, B | met |
| gain, best-fit slope | 13 to 19 V/V | 14.74 (slow_hot) to 17.13 V/V (fast_cold) | all five; slow_cold 16.45 from B | A, B | met |
| linearity, deviation from best fit | at most 1% | 0.24 to 0.94% (0.936% at slow_cold) | all five; slow_cold from B | A, B | met |
| power, active | at most 260 µW | 229.4 µW | tt | A | met |
| offset, mean ± 3σ, 30 samples | within ±600 µV | −219 to +273 µV | tt at -40 and 105 °C | A | met |
| offset_stretch | within ±250 µV | +273 µV at 105 °C | tt | A | missed (stretch, printed only) |
| noise, input-referred, one sample | at most 180 µV rms | 55.0 to 58.0 µV | tt, slow_hot, fast_hot at 105 °C | A | met (estimate from .noise plus kT/C) |
| wakeup, error of the first held output | at most 0.5% | 0.0004 to 0.0042% | all five; slow_cold 0.00045% from B | A, B | met |
| start_to_hold (project row), wake edge to VALID | at most 1,900 ns | 1,850.9 to 1,851.5 ns | all five; slow_cold from B | A, B | met |
| sleep_current | at most 1 µA | 0.224 µA | fast_hot | A | met |
| startup, bias within 1% | at most 800 ns | 181 to 263 ns | all five | A | met |
| stability, AZ loop phase margin | at least 60° | 98.5 to 99.9° | all five | A | met |
| core settling (signoff/core.toml) | at most 0.05% | 0.0004 to 0.014% | all five | 876af03 | met |
| core drc, lvs (signoff/core.toml) | zero errors, match | 0 errors, match, 8,320 µm² | | 876af03 | met |
| seq_cases (project row), failed sequencer checks | 0 | 0 (71 conversions, 62 from a wake) | Icarus | A | met |
| wake_errors (project row), transistor-level wakes and races | 0 | 0, no unknown level, 3 conversions, both launches | fast_hot; slow_cold stalls | B | pending |
| wake_powerup (project row), wake to domain running | at most 300 ns | 100.4 ns | fast_hot | B | pending |
| wake_droop (project row), VDD_SEQ at a domain edge | at most 5% | 3.45% | fast_hot | B | pending |
| bias_supply (project row), NB change from 1.08 to 1.32 V | within ±2% | 0.18 to 0.32% | all five | A | met |
| stage3_steering (project row), stage 3 ΔI/I at full scale | at most 0.45 | 0.17 to 0.39 | all five | A | met |
| gain_spread (project row), offset samples' gain, mean ± 3σ | 13 to 19 V/V | 13.99 to 17.93 V/V | tt at -40 and 105 °C | A | met |
| model_gain, model against transistor gain | at most 3% | 0.035% (tt), 0.125% (fast_hot) | tt and fast_hot; the logic deck stalls at slow_cold, slow_hot and fast_cold | CI of 4135d3d | pending |
| model_power (stretch), average at 1 kS/s | at most 1 µW | 0.485 µW | tt by `signoff sim` | | met (model) |
| seq_bench, reference-model bench on RTL and gates | 0 failures | 0 in 783,398 checks each | Icarus | A | met |
| seq_reset, unknown outputs after reset | 0 | 0 | Icarus | A | met |
| flow_violations, stock OpenROAD flow | 0 | 0 | slow and fast | C | met |
| flow_setup_slack, 5% derate | at least 0 ns | 8.601 ns | slow and fast | C | met |
| flow_hold_slack, 5% derate, clock pass included | at least 0 ns | 0.107 ns | slow and fast | C | met |

The model bench's logic deck (pgate with the gate netlist) stalls the same way at slow_cold, slow_hot and fast_cold, so model_gain stays in signoff/pending too. The wake rows stay in signoff/pending: at slow_cold the transistor-level wake stalls on "timestep too small" 0.35 ns into the first falling CLK edge after the wake, in pgate's START sampler (docs/failures.md, entry 47). A step limit of 0.2 ns ran past that edge in a shortened run, but the whole deck would then take about an hour a corner.

The four planted faults are caught in the same run. The start-up kick left out of the bias fails startup. Stage 2's loads drawn at the degeneration's length fail function_tt (239 mV), and move the model's gain with the transistors' to 8.01 V/V (`signoff sim` of the model bench at tt on a patched copy). The clamp capacitors wired without the stage 3 crossing fail the core's LVS, and AZC released before AZ1 fails seq_bench.

The benches also print figures for the design review (docs/design_review.rst). The table below gives them from the earlier release's run unless a row names run A.

| figure | result | corners |
|---|---|---|
| AZ1 switch overdrive with G at D1 | 173 mV (slow_hot) to 601 mV (fast_cold) | all five |
| G − D1 at AZ1 release | below 1 µV | all five |
| hold switch, largest voltage between two terminals | 1.44 to 1.55 V | all five |
| held output droop over the read window | 0.1 to 0.3 µV | all five |
| stage gains 1, 2, 3 (chain bench) | 4.54 to 5.04, 1.93 to 2.04, 2.22 to 2.25 | all five |
| load drops 1, 2, 3 at zero input | 0.361, 0.343, 0.308 V at tt; 0.536, 0.509, 0.450 V at fast_hot | all five |
| smallest V_DS − V_DSAT of the stage 2 and 3 input devices at full scale (rule: 50 mV) | 54 mV (fast_hot) to 185 mV | all five |
| stage 3 bleed V_SD − V_SDSAT at full scale | −5.7 mV (slow_cold) to 166 mV | all five |
| smallest tail V_DS − V_DSAT at zero input | 6.8 mV (slow_hot) to 491 mV | all five |
| change of stage 1's tail and gain from 1.08 to 1.32 V (bias bench) | tail 5.6 to 8.1%, gain 2.0 to 3.7% | all five |
| chain gain cold over hot (chain bench) | 1.10 (ss), 1.13 (ff) | outer four |
| whole-macro gain cold over hot (transfer bench, rule 1.15) | 1.12 (ss), 1.16 (ff) | outer four |
| asleep at transistor level: pgate with header and clamp, sequencer domain behind the header | 0.083 µA, 0.0002 µA (run A) | fast_hot |
| model stage gains 1, 2, 3 (model bench, extracted core) | 4.56 to 5.07, 1.93 to 2.04, 2.21 to 2.24 | all five |

signoff/pending lists every row that is not met or not built, with its reason. Nothing else is skipped. The sweeps outside CI are in docs/sweeps.md. The figure below shows the seven held outputs of the transfer bench at each corner and their deviation from the best-fit line. It is written by docs/plot_transfer.py.

![transfer](docs/transfer.png)

The drawn core is shown below (docs/core_layout.png, written by layout/plot_core.py from the GDS that layout/core.py builds).

![core layout](docs/core_layout.png)

## 4 Use

`signoff` is a tool this project needs: it is installed on the build machines, and only its last line SIGNOFF PASS means that the macro is signed off. While rows stand in signoff/pending, a whole run ends SIGNOFF OPEN.

The two commands are:

```
make sim     # the function bench at tt: held outputs, span, gain and active power
make test    # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

`make rtl` builds the sequencer for ngspice's d_cosim with Icarus, counts its cells with Yosys, and writes its gate netlist in SPICE for the sleep bench (rtl/gates.mk). `sh flow/run.sh` takes the sequencer through the stock OpenROAD flow on its own, and `make plots` rewrites the datasheet's plots from the last runs. `make sim` and `make test` build what they need on a fresh clone: the sequencer (`make rtl`), the core's layout (`make gds`) and a Python environment in build/venv with numpy, scipy, matplotlib and pytest from PyPI, which the Makefile puts first on PATH, because the model bench runs `python3` and needs numpy and scipy. If a pip install fails half-way, delete build/venv before the next try. On a fresh clone of commit 4135d3d with an empty HOME, `make sim` built the environment, the sequencer and the core's layout and ran the function bench at tt in 7 min 36 s (held span 466.4 mV, active power 230.3 µW), beside a CI run on the same machine. `bash .ci/run` installs make, Icarus and python3-venv from Debian when they are missing and runs `make test`. The flow needs the OpenROAD flow in $FLOW_HOME, and the plot tests need $PYTHON_EXE, a Python with the klayout module.

## 5 Simulation time

Every bench runs one ngspice process per corner and sample, with `set num_threads=1`. The table gives the runs of each bench and the wall time of one run, alone or beside a few others on 8 cores, from run A and runs B of section 3 where they name it, and from the earlier release otherwise. pgate at transistor level makes the d_cosim decks about ten times slower than before, because every CLK edge now moves transistors; the wake deck, with the sequencer's kit cells as well, is the longest run.

| bench | runs | wall time of one run |
|---|---|---|
| wake (pgate and gate netlist, 10.8 µs) | 4 | 32 min at fast_hot; about 1.5 min to the slow_cold stall |
| sleep (pgate and gate netlist) | 1 | about 10 min |
| transfer (pgate, 15.8 µs) | 5 | 15 min at slow_cold (run B) |
| function (pgate, 6.4 µs) | 5 | 6 min at slow_cold (run B) |
| wakeup (pgate, 6.8 µs) | 5 | 4.5 to 7 min |
| model | 5 | about 6 min at tt |
| offset | 60 | under 1 min a sample |
| noise, startup, azloop, bias, chain, core | 3 to 5 | seconds |
| seq (RTL and gate netlist) | 1 | 16 s |
| flow (stock OpenROAD flow) | 1 | 145 s (run C) |

Run A, the spec group alone, took 47 min 41 s of wall time, of which three slow_cold runs waited out 30-minute time-outs that this commit's shunt removes. The clean-clone CI run of commit 4135d3d, with an empty HOME, took 62 min 36 s and ended SIGNOFF PASS for the core and SIGNOFF FAIL for the macro, because three transfer runs met the 15-minute time-out that commit had set; this commit allows 60 minutes. Every other figure of that run matched runs A to C: function 441.3 mV at worst, power 230.3 µW, wakeup 0.0044% at worst, start_to_hold 1,851.5 ns at worst, sleep 0.224 µA, flow hold slack 0.107 ns, wake 0 errors at fast_hot, and the four planted faults caught (331 s). Each CI run prints its own wall time at its end.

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
