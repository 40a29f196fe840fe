# giraz sweeps outside CI

These sweeps run the whole macro with the core extracted from its layout and the other blocks as schematics, like the sign-off run, but over more points than CI can afford. `make sweep-transfer` and `make sweep-offset` rerun them (`make sweeps` runs both). The figures below come from one run of `make sweep-transfer` and one of `make sweep-offset` on the commit that carries this file, which took 1 min 12 s and 1 min 58 s of wall time on 8 cores.

## 1 Transfer over temperature and supply

The transfer bench ran at each process (tt, and ss and ff with the slow_cold and fast_cold corners' resistor and capacitor corners) at -40, 25 and 105 °C and at 1.08 and 1.32 V. The table gives the gain in V/V and the deviation from the best-fit line in % of full scale.

| process | temperature | gain at 1.08 V | gain at 1.32 V | deviation at 1.08 V | deviation at 1.32 V |
|---|---|---|---|---|---|
| tt | -40 °C | 16.17 | 17.33 | 0.75 | 0.68 |
| tt | 25 °C | 15.16 | 15.98 | 0.39 | 0.37 |
| tt | 105 °C | 14.58 | 14.85 | 0.31 | 0.30 |
| ss | -40 °C | 16.45 | 17.76 | 0.94 | 0.82 |
| ss | 25 °C | 15.32 | 16.23 | 0.42 | 0.39 |
| ss | 105 °C | 14.74 | 14.98 | 0.24 | 0.27 |
| ff | -40 °C | 16.07 | 17.13 | 0.66 | 0.61 |
| ff | 25 °C | 15.12 | 15.90 | 0.40 | 0.37 |
| ff | 105 °C | 14.48 | 14.79 | 0.62 | 0.38 |

Every point lies inside the gain limit of 13 to 19 V/V and the 13.5 to 18.5 V/V design target, from 14.48 V/V (ff, 105 °C, 1.08 V) to 17.76 V/V (ss, -40 °C, 1.32 V), and inside the 1% deviation limit, the largest being 0.94% at ss, -40 °C, 1.08 V, which is the slow_cold corner itself. The gain still rises 5 to 8% from 1.08 to 1.32 V when cold and 2% when hot. The bias core itself moves less than 0.4% with the supply, so this is the tails' own output conductance (stage 1's tail moves 5.6 to 8.1%, bias bench) and stage 1's, which the plan budgets rather than cascodes. From -40 to 105 °C the gain falls by 1.11 to 1.19 times at one process and supply.

## 2 Offset and gain spread at 100 samples

The offset bench ran 100 mismatch samples at tt at each temperature end, and every sample gave its figures. The table gives the input-referred offset and the sample gain, computed from the samples' run logs. The specification's statistic, the mean magnitude plus three sigma, is given beside the mean plus and minus three sigma that the sign-off row bounds.

| temperature | offset mean | offset sigma | mean ± 3σ | mean magnitude + 3σ | gain mean | gain sigma | gain mean ± 3σ |
|---|---|---|---|---|---|---|---|
| -40 °C | +6.0 µV | 66.4 µV | −193 to +205 µV | 249 µV | 16.90 V/V | 2.1% | 15.82 to 17.98 V/V |
| 105 °C | +6.4 µV | 78.3 µV | −228 to +241 µV | 295 µV | 14.57 V/V | 1.4% | 13.95 to 15.19 V/V |

The offset stays inside the 600 µV limit by either statistic. The 250 µV stretch goal is met by the row's statistic at both ends but not by the mean magnitude plus three sigma at 105 °C (295 µV). The gain stays inside 13 to 19 V/V at both ends, and its sigma at -40 °C, 2.1%, is under the 3% rule.

An earlier run of this sweep, on the previous layout and with PD released in one nanosecond, lost sample 91 at -40 °C to a failed operating point (docs/failures.md, entry 35).
