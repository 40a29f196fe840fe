# giraz sweeps outside CI

These sweeps run the whole macro with the core extracted from its layout and the other blocks as schematics, like the sign-off run, but over more points than CI can afford. `make sweep-transfer` and `make sweep-offset` rerun them (`make sweeps` runs both). The figures below come from one run of each on commit 74fc8b9, with stage 3's offset storage. The transfer sweep also runs the INN points of the input-range rows, which the table leaves out. It was run before its make rule took `--samples 0`, so it started the linearity row's mismatch samples at every point as well, and it was stopped once its 18 points had run. The offset sweep took 5 min 39 s of wall time on 8 cores.

## 1 Transfer over temperature and supply

The transfer bench ran at each process (tt, and ss and ff with the slow_cold and fast_cold corners' resistor and capacitor corners) at -40, 25 and 105 °C and at 1.08 and 1.32 V. The table gives the gain in V/V and the largest deviation from the least-squares line in % of the fit's output at 15 mV, seven points.

| process | temperature | gain at 1.08 V | gain at 1.32 V | deviation at 1.08 V | deviation at 1.32 V |
|---|---|---|---|---|---|
| tt | -40 °C | 15.99 | 17.07 | 0.57 | 0.53 |
| tt | 25 °C | 14.87 | 15.62 | 0.34 | 0.32 |
| tt | 105 °C | 14.03 | 14.39 | 0.37 | 0.35 |
| ss | -40 °C | 16.40 | 17.64 | 0.68 | 0.62 |
| ss | 25 °C | 15.15 | 15.99 | 0.35 | 0.34 |
| ss | 105 °C | 14.32 | 14.64 | 0.23 | 0.28 |
| ff | -40 °C | 15.74 | 16.72 | 0.52 | 0.49 |
| ff | 25 °C | 14.70 | 15.41 | 0.38 | 0.34 |
| ff | 105 °C | 13.67 | 14.15 | 0.84 | 0.55 |

Every point lies inside the gain limit of 13 to 19 V/V and the 13.5 to 18.5 V/V design target, from 13.67 V/V (ff, 105 °C, 1.08 V) to 17.64 V/V (ss, -40 °C, 1.32 V), and inside the 1% deviation limit. The largest deviation, 0.84% at ff, 105 °C and 1.08 V, lies outside the five corners, where the stage 3 pair's V_DS is least and the supply lowest; the five corners themselves stay within 0.7%. The gain rises 6 to 8% from 1.08 to 1.32 V when cold and 2 to 4% when hot, from the tails' and stage 1's output conductance, which the plan budgets rather than cascodes. From -40 to 105 °C the gain falls by 1.14 to 1.21 times at one process and supply, a little more than before stage 3's storage (1.11 to 1.19).

## 2 Offset and gain spread at 100 samples

The offset bench ran 100 mismatch samples at tt at each temperature end, and every sample gave its figures. The table gives the input-referred offset and the sample gain, computed from the samples' run logs. The specification's statistic, the mean magnitude plus three sigma, is given beside the mean plus and minus three sigma that the sign-off row bounds.

| temperature | offset mean | offset sigma | mean ± 3σ | mean magnitude + 3σ | gain mean | gain sigma | gain mean ± 3σ |
|---|---|---|---|---|---|---|---|
| -40 °C | +6.2 µV | 73.4 µV | −214 to +226 µV | 279 µV | 16.66 V/V | 2.0% | 15.66 to 17.65 V/V |
| 105 °C | +8.5 µV | 88.6 µV | −257 to +274 µV | 337 µV | 14.16 V/V | 1.3% | 13.60 to 14.71 V/V |

The offset stays inside the 600 µV limit by either statistic, and the 250 µV stretch goal is missed at 105 °C by both (274 and 337 µV). Against the design before stage 3's storage (sigmas 66.4 and 78.3 µV, gain 16.90 and 14.57 V/V), the sigmas are 11 and 13% larger. About 3% of that is the lower gain, which refers the same output offset to a larger input; the rest was not traced to a device group, and the sample draws land on other devices since the instance lines changed (docs/failures.md, entry 61), so part of it may be the samples themselves. The 30-sample rows of run E gave −200 to +227 µV at 105 °C. The gain stays inside 13 to 19 V/V at both ends, and its sigma at -40 °C, 2.0%, is under the 3% rule.

An earlier run of this sweep, on the previous layout and with PD released in one nanosecond, lost sample 91 at -40 °C to a failed operating point (docs/failures.md, entry 35).
