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

Every figure below comes from one run of `signoff run signoff/giraz.toml` on the commit that carries this README, on schematics with estimated wire loads and junction areas (no extracted layout yet, and no figure from the model). A range gives the least and greatest value over the corners named. The sleep current adds a Liberty estimate of the sequencer to the transistors' current. The table gives each row with its limit.

| row | limit | result | corners | status |
|---|---|---|---|---|
| function_tt, held span for ±15 mV | 390 to 570 mV | 492.6 mV | tt | met |
| function, held span for ±15 mV | 390 to 570 mV | 405.5 to 492.6 mV | all four | met |
| gain, best-fit slope | 13 to 19 V/V | 13.57 to 16.51 V/V | all four | met (schematic; the row asks for the extracted core) |
| linearity, deviation from best fit | at most 1% | 0.40 to 1.37% | all four | open: 1.37% at slow_cold, 0.93% at fast_hot |
| power, active | at most 260 µW | 233.6 µW | tt | met |
| offset, mean magnitude plus 3σ, 30 samples | at most 600 µV | 228 µV at -40 °C, 294 µV at 105 °C | tt | met |
| offset_stretch | at most 250 µV | 294 µV at 105 °C | tt | missed (stretch, printed only) |
| noise, input-referred, one sample | at most 180 µV rms | 47.2 to 56.7 µV | tt, slow_hot, fast_hot at 105 °C | met (estimate from .noise plus kT/C) |
| wakeup, error 2 µs after power-down release | at most 0.5% | 0.0003 to 0.006% | all four | met (schematic; the row asks for the extracted core) |
| sleep_current | at most 1 µA | 0.354 µA (0.131 µA transistors, 0.223 µA sequencer estimate) | fast_hot | met |
| startup, bias within 1% | at most 800 ns | 134 to 160 ns | all four | met |
| stability, AZ loop phase margin | at least 60° | 97.5 to 99.7° | all four | met |
| seq_cases (project row), failed sequencer checks | 0 | 0 | Icarus | met |
| model_gain, model_power | | not built | | open |
| seq_bench, seq_reset, flow rows | | not built | | open |

The benches also print figures for the design review (docs/design_review.rst). The table below gives them from the same run.

| figure | result | corners |
|---|---|---|
| AZ1 switch overdrive with G at D1 | 162 mV (slow_hot) to 392 mV (fast_hot) | all four |
| G − D1 at AZ1 release | below 1 µV | all four |
| hold switch, largest voltage between two terminals | 1.45 to 1.55 V | all four |
| smallest V_DS − V_DSAT of the input devices at ±15 mV (rule: 50 mV) | 131 mV slow_cold, 49 mV tt, 37 mV slow_hot, −30 mV fast_hot (stage 3) | all four |
| sequencer sleep share, Liberty estimate | 0.198 µA clock gate, 0.025 µA leakage | fast_hot |
| held output droop over the read window | 0.1 to 0.3 µV | all four |

signoff/pending lists every row that is not met or not built, with its best figure and reason. Nothing else is skipped. The figure below shows the seven held outputs of the transfer bench at each corner and their deviation from the best-fit line. It is written by docs/plot_transfer.py from the same run.

![transfer](docs/transfer.png)

## 4 Use

`signoff` is a tool this project needs: it is installed on the build machines, and only its last line SIGNOFF PASS means that the macro is signed off. While rows stand in signoff/pending, a whole run ends SIGNOFF OPEN.

The two commands are:

```
make sim     # the function bench at tt: held outputs, span, gain and active power
make test    # what CI runs: unit tests, then signoff run on each configuration in signoff/
```

`make rtl` builds the sequencer for ngspice's d_cosim with Icarus and counts its cells with Yosys. `bash .ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest, all served by PyPI) into build/venv and runs `make test`.

## 5 Simulation time

Every bench runs one ngspice process per corner and sample, with `set num_threads=1`. The table gives the time of each run in the whole sign-off run above, on 8 cores with every run in parallel.

| bench | runs | seconds per run | seconds in all |
|---|---|---|---|
| function | 4 | 46 | 185 |
| transfer | 4 | 104 | 419 |
| offset | 60 | 16 | 1011 |
| noise | 3 | 5 | 17 |
| wakeup | 4 | 56 | 225 |
| sleep | 1 | 65 | 65 |
| startup | 4 | 9 | 36 |
| azloop | 4 | 6 | 27 |
| seqcases | 1 | under 1 | under 1 |

The whole sign-off run took 4 min 32 s of wall time and 33 min of CPU time. A whole CI run on a clean clone, including the Python package installs, took 431 s of wall time; each CI run prints its own wall time at its end.

## 6 Files

| path | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file: bias, drv, insw, stage1, stage2, stage3, clamp, sfsh, and the levels above, core and giraz |
| rtl/giraz_seq.sv | the sequencer |
| benches/ | one ngspice deck a row, the shared fixture, the d_cosim include and the post scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests of the post scripts |
| docs/ | design notes and the design failures met |
| docs/design_review.rst | the review findings with their fixes and results |
