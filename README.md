# giraz

giraz is a duty-cycled, auto-zeroed differential sense amplifier for the low-side shunt of a fuel gauge, built as an open hard macro on IHP SG13G2. A conversion wakes the bias, cancels the amplifier's offset with the input held at zero, amplifies a ±15 mV shunt voltage by a nominal 16 V/V into ±240 mV differential for an ADC, holds the result and powers the analog part down again. It runs from one supply of 1.08 to 1.32 V between -40 and 105 °C.

Offset is cancelled twice. Stage 1 stores its own offset on its input capacitors (input offset storage), and a clamp after stage 3 stores the output of the whole chain with the input at zero (output offset storage), so that the held result is a correlated double sample of the chain. docs/port.md gives the design choices and their reasons.

## 1 Block diagram

One side of the signal path is shown below. Each stage inverts, and stage 3 is crossed to the clamp capacitors, so OUTP − OUTN = +G·(INP − INN).

```
INP ─[insw: ZERO/SIG]─ A ─||C_IN 1p||─ G ─[stage1: IOS]─[stage2]─[stage3]─||C_CL 1p||─ X ─[sfsh: SF]─[S/H]─ OUT (C_H 1p + 2 pF ADC)
INN ─┘                                                                             VCLAMP ─[PMOS]─ X
bias (constant gm, rppd) ─ NB ─> tails of stage1..3 and follower sinks        giraz_seq.sv ─> drv ─> PD AZ1 AZC ZERO SIG TRK
```

## 2 Ports

The macro has the ports below.

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 V | one supply for analog and logic |
| INP, INN | in | -20 to +20 mV about VSS | Kelvin taps of the shunt, INN on its ground side |
| VCLAMP | in | 0.95 V | clamp level from the system |
| OUTP, OUTN | out | 0.32 to 0.66 V each | held output, ±240 mV differential at full scale |
| CLK | in | 10 MHz | sequencer clock, free-running |
| RST_N | in | logic | asynchronous assert, release synchronised in the gated clock domain |
| START | in | logic, synchronous | requests one conversion; ignored while a conversion runs |
| KEEP | in | logic, synchronous | keeps the macro awake after a conversion; falling with no START pending powers it down |
| TRK | out | logic | high while the output tracks; the ADC's acquire signal |
| VALID | out | logic | held output valid, from hold (cycle 18) to the end of the read window (cycle 29) |

The ADC's 2 pF per side must stay connected to OUTP and OUTN from TRK rising until its result is read, because the held charge is shared between C_H (1 pF) and that load. VALID falls 1 µs after power-down, when the guaranteed hold time ends. A START must be sampled at the third rising CLK edge after RST_N rises, or later.

## 3 Results

Every figure below comes from one run of `make test` (`signoff run` on signoff/giraz.toml and signoff/core.toml) on the commit that carries this README. In that run every whole-macro bench simulates the core (C_IN, stages 1 to 3 and the clamp) as the netlist extracted from its drawn layout, and the bias, drivers, input switches and follower as schematics with estimated wire loads and junction areas. The sign-off tool labels such mixed figures "on the schematic". The chain and bias benches simulate the stage and bias schematics alone, and the sleep bench simulates the sequencer's gate netlist in the kit's standard cells at transistor level. Only the model rows come from the Python model. A range gives the least and greatest value over the corners named. The table gives each row with its limit, and the datasheet (docs/datasheet.md) gives every figure with its minimum, typical and maximum.

| row | limit | result | corners | status |
|---|---|---|---|---|
| function_tt, held span for ±15 mV | 390 to 570 mV | 466.4 mV | tt | met |
| function, held span for ±15 mV | 390 to 570 mV | 441.3 to 511.2 mV | all five | met |
| gain, best-fit slope | 13 to 19 V/V | 14.74 (slow_hot) to 17.13 V/V (fast_cold) | all five | met, extracted core |
| linearity, deviation from best fit | at most 1% | 0.24 to 0.94% (0.936% at slow_cold) | all five | met, extracted core |
| power, active | at most 260 µW | 229.8 µW | tt | met |
| offset, mean ± 3σ, 30 samples | within ±600 µV | −182 to +227 µV at -40 °C, −219 to +273 µV at 105 °C | tt | met |
| offset_stretch | within ±250 µV | +273 µV at 105 °C | tt | missed (stretch, printed only) |
| noise, input-referred, one sample | at most 180 µV rms | 55.0 to 58.0 µV | tt, slow_hot, fast_hot at 105 °C | met (estimate from .noise plus kT/C) |
| wakeup, error 2 µs after power-down release | at most 0.5% | 0.0002 to 0.0058% | all five | met, extracted core |
| sleep_current | at most 1 µA | 1.678 µA (0.141 µA analog, 1.537 µA sequencer as kit cells) | fast_hot | missed, pending |
| startup, bias within 1% | at most 800 ns | 181 to 263 ns | all five | met |
| stability, AZ loop phase margin | at least 60° | 98.5 to 99.9° | all five | met |
| core settling (signoff/core.toml), last 100 ns before hold | at most 0.05% | 0.0004 to 0.014% | all five | met, extracted core |
| core drc, lvs (signoff/core.toml) | zero errors, match | 0 errors, match, 8,320 µm² | | met |
| seq_cases (project row), failed sequencer checks | 0 | 0 | Icarus | met |
| bias_supply (project row), NB change from 1.08 to 1.32 V | within ±2% | 0.18 to 0.32% | all five | met |
| stage3_steering (project row), stage 3 ΔI/I at full scale | at most 0.45 | 0.17 to 0.39 | all five | met |
| gain_spread (project row), offset samples' gain, mean ± 3σ | 13 to 19 V/V | 15.94 to 17.93 V/V at -40 °C, 13.99 to 15.17 V/V at 105 °C | tt | met, extracted core |
| model_gain, model against transistor gain | at most 3% | 0.035 to 0.126% | all five | met (model) |
| model_power (stretch), average at 1 kS/s | at most 1 µW | 0.651 µW | tt | met (model) |
| seq_bench, reference-model bench on RTL and gates | 0 failures | 0 in 705,389 checks each | Icarus | met |
| seq_reset, unknown outputs after reset | 0 | 0 | Icarus | met |
| flow_violations, stock OpenROAD flow | 0 | 0 | slow and fast | met |
| flow_setup_slack, 5% derate | at least 0 ns | 9.144 ns | slow and fast | met |
| flow_hold_slack, 5% derate | at least 0 ns | 0.109 ns | slow and fast | met |

The four planted faults are caught in the same run. The start-up kick left out of the bias fails startup. Stage 2's loads drawn at the degeneration's length fail function_tt (239 mV), and move the model's gain with the transistors' to 8.01 V/V (`signoff sim` of the model bench at tt on a patched copy). The clamp capacitors wired without the stage 3 crossing fail the core's LVS, and AZC released before AZ1 fails seq_bench.

The benches also print figures for the design review (docs/design_review.rst). The table below gives them from the same run.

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
| sequencer asleep at transistor level, leakage and clock gate | 1.219 µA leakage, 0.318 µA clock gate switching | fast_hot |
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

`make rtl` builds the sequencer for ngspice's d_cosim with Icarus, counts its cells with Yosys, and writes its gate netlist in SPICE for the sleep bench (rtl/gates.mk). `sh flow/run.sh` takes the sequencer through the stock OpenROAD flow on its own, and `make plots` rewrites the datasheet's plots from the last runs. `bash .ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest, all served by PyPI) into build/venv and runs `make test` with build/venv/bin first on PATH, because the model bench runs `python3` and needs numpy and scipy. The flow needs the OpenROAD flow in $FLOW_HOME, and the plot tests need $PYTHON_EXE, a Python with the klayout module.

## 5 Simulation time

Every bench runs one ngspice process per corner and sample, with `set num_threads=1`. The table gives each bench's runs and its time when run alone with `signoff sim` on 8 cores, with the core extracted. The function to seqcases rows were measured on the layout of this commit before the model, sequencer and flow benches were added. The sleep, model, seq and flow rows were measured while they were written, the sleep bench at fast_hot, the model bench at each corner, and the flow with other work sharing the machine.

| bench | runs | wall time | CPU time |
|---|---|---|---|
| function | 5 | 25 s | 107 s |
| transfer | 5 | 35 s | 156 s |
| offset | 60 | 49 s | 363 s |
| noise | 3 | 7 s | 16 s |
| wakeup | 5 | 24 s | 103 s |
| sleep (sequencer as kit cells) | 1 | about 10 min | 9 min 48 s |
| model | 5 | | 125 to 176 s a corner |
| startup | 5 | 5 s | 19 s |
| azloop | 5 | 4 s | 16 s |
| bias | 5 | 2 s | 6 s |
| chain | 5 | 2 s | 6 s |
| core (signoff/core.toml) | 5 | 8 s | 27 s |
| seqcases | 1 | under 1 s | under 1 s |
| seq (RTL and gate netlist) | 1 | 16 s | |
| flow (stock OpenROAD flow, 2 threads) | 1 | 79 to 132 s | |

`make test` (unit tests and both sign-off runs, with the planted faults, DRC, LVS and extraction) took 21 min 49 s of wall time with other work sharing the machine. A whole CI run on a clean clone with an empty HOME, including the Python package installs, the layout build and the stock flow, took 1,210 s (20 min 10 s), most of it the sleep bench's single run. Each CI run prints its own wall time at its end.

## 6 Files

| path | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: bias, drv, insw, stage1, stage2, stage3, clamp, sfsh, and the levels above, core and giraz |
| rtl/giraz_seq.sv | the sequencer, with its make rules for d_cosim, the cell count and the gate netlist |
| model/giraz_model.py | the Python model of gain, settling, switch charge, kT/C, noise and average power |
| flow/ | the stock OpenROAD flow of the sequencer, its constraints and timing script |
| benches/ | one ngspice deck a row, the shared fixture, the d_cosim include, the post scripts and the model bench |
| layout/ | the core's layout script, its picture script and make rules |
| signoff/ | the locked limits, the two configurations and the pending list |
| tests/ | unit tests of the post scripts, the model and the flow figures, the sequencer benches and the planted faults |
| docs/ | the datasheet, design notes, the design failures met, and the plots with their generators |
| docs/design_review.rst | the review findings with their fixes and results |
