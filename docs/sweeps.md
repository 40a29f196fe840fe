# giraz sweeps outside CI

These sweeps run the whole macro with the core extracted from its layout and the other blocks as schematics, like the sign-off run, but over more points than CI can afford. `make sweep-transfer` and `make sweep-offset` rerun them (`make sweeps` runs both). The figures below come from one run of `make sweeps` on the commit that added this file, which took 3 min 25 s of wall time and 24 min of CPU time on 8 cores.

## 1 Transfer over temperature and supply

The transfer bench ran at each process (tt, and ss and ff with the slow_cold and fast_cold corners' resistor and capacitor corners) at -40, 25 and 105 °C and at 1.08 and 1.32 V. The table gives the gain in V/V and the deviation from the best-fit line in % of full scale.

| process | temperature | gain at 1.08 V | gain at 1.32 V | deviation at 1.08 V | deviation at 1.32 V |
|---|---|---|---|---|---|
| tt | -40 °C | 16.12 | 17.28 | 0.75 | 0.68 |
| tt | 25 °C | 15.12 | 15.94 | 0.39 | 0.37 |
| tt | 105 °C | 14.53 | 14.82 | 0.31 | 0.30 |
| ss | -40 °C | 16.40 | 17.71 | 0.94 | 0.83 |
| ss | 25 °C | 15.29 | 16.19 | 0.42 | 0.39 |
| ss | 105 °C | 14.69 | 14.95 | 0.24 | 0.27 |
| ff | -40 °C | 16.02 | 17.08 | 0.66 | 0.61 |
| ff | 25 °C | 15.08 | 15.86 | 0.40 | 0.37 |
| ff | 105 °C | 14.42 | 14.76 | 0.62 | 0.38 |

Every point lies inside the gain limit of 13 to 19 V/V and the 13.5 to 18.5 V/V design target, from 14.42 V/V (ff, 105 °C, 1.08 V) to 17.71 V/V (ss, -40 °C, 1.32 V), and inside the 1% deviation limit, the largest being 0.94% at ss, -40 °C, 1.08 V. The gain still rises 5 to 8% from 1.08 to 1.32 V when cold and 2% when hot. The bias core itself moves less than 0.4% with the supply, so this is the tails' own output conductance (stage 1's tail moves 5.6 to 8.1%, bias bench) and stage 1's, which the plan budgets rather than cascodes. From -40 to 105 °C the gain falls by 1.12 to 1.20 times at one process and supply.

## 2 Offset and gain spread at 100 samples

The offset bench ran 100 mismatch samples at tt at each temperature end. One sample (sample 91 at -40 °C) gave no figure: its operating point failed, and the transient that ngspice falls back on stopped on 'timestep too small' before the first phase edge. The figures at -40 °C are therefore over 99 samples. The table gives the input-referred offset and the sample gain, computed from the samples' run logs.

| temperature | samples | offset mean | offset sigma | mean − 3σ, mean + 3σ | gain mean | gain sigma | gain mean ± 3σ |
|---|---|---|---|---|---|---|---|
| -40 °C | 99 of 100 | −11.3 µV | 63.7 µV | −202, +180 µV | 16.87 V/V | 2.2% | 15.74 to 18.00 V/V |
| 105 °C | 100 | −10.5 µV | 76.0 µV | −238, +217 µV | 14.55 V/V | 1.5% | 13.88 to 15.21 V/V |

The offset stays inside the ±600 µV limit and the ±250 µV stretch goal, and the gain inside 13 to 19 V/V at both ends. The gain sigma at -40 °C, 2.2%, is larger than the 1.7% that the 30 samples of the sign-off run give, and stays under the 3% rule.
