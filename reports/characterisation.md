# Characterisation

Written by `flatch char --report reports/characterisation.md`, the command of `make char-report`, on 2026-12-24 01:15 UTC. Each cell's figures are ours at the middle point of the grid (0.07 ns input slew, 0.008 pF load), from the netlists that `signoff extract` writes, beside the kit's own Liberty read at the same slew and load by bilinear interpolation. The ratio is ours over the kit's.

## Runs

| Corner | Cell | Runs | Limit |
|---|---|---|---|
| tt | `fl_inv_1` | 27 | 27 |
| tt | `fl_xnor2_1` | 104 | 104 |
| tt | `fl_dly4_1` | 27 | 27 |
| ss | `fl_inv_1` | 27 | 27 |
| ss | `fl_xnor2_1` | 104 | 104 |
| ss | `fl_dly4_1` | 27 | 27 |

316 ngspice runs in 41 s on 8 workers, one thread each. The budget for the three combinational cells at both corners is 120 s on this machine.

## Corner tt (1.2 V, 25 C)

The kit's figures are from `sg13g2_stdcell_typ_1p20V_25C.lib`.

### `fl_inv_1` beside `sg13g2_inv_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to Y rise delay | ps | 63.13 | 58.15 | 1.086 |
| A to Y fall delay | ps | 58.51 | 54.60 | 1.072 |
| A to Y rise slew | ps | 44.16 | 49.72 | 0.888 |
| A to Y fall slew | ps | 34.51 | 40.11 | 0.860 |
| A energy, rise plus fall | fJ | 3.90 | 3.19 | 1.224 |
| A capacitance | fF | 4.13 | 2.87 | 1.442 |
| leakage, worst state | pW | 78.51 | 82.47 | 0.952 |

### `fl_xnor2_1` beside `sg13g2_xnor2_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to Y rise delay | ps | 118.80 | 114.75 | 1.035 |
| A to Y fall delay | ps | 134.30 | 98.81 | 1.359 |
| A to Y rise slew | ps | 135.15 | 98.91 | 1.366 |
| A to Y fall slew | ps | 143.13 | 70.09 | 2.042 |
| B to Y rise delay | ps | 137.46 | 108.96 | 1.262 |
| B to Y fall delay | ps | 178.53 | 90.72 | 1.968 |
| B to Y rise slew | ps | 140.26 | 101.96 | 1.376 |
| B to Y fall slew | ps | 146.91 | 63.07 | 2.329 |
| A energy, rise plus fall, when !B | fJ | 11.75 | 9.67 | 1.216 |
| A energy, rise plus fall, when B | fJ | 15.91 | 14.76 | 1.077 |
| B energy, rise plus fall, when !A | fJ | 12.25 | 7.22 | 1.697 |
| B energy, rise plus fall, when A | fJ | 15.58 | 14.69 | 1.061 |
| A capacitance | fF | 6.52 | 5.62 | 1.160 |
| B capacitance | fF | 7.54 | 5.09 | 1.483 |
| leakage, worst state | pW | 280.28 | 225.81 | 1.241 |

### `fl_dly4_1` beside `sg13g2_dlygate4sd3_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to X rise delay | ps | 229.37 | 396.17 | 0.579 |
| A to X fall delay | ps | 270.98 | 411.77 | 0.658 |
| A to X rise slew | ps | 98.80 | 54.07 | 1.827 |
| A to X fall slew | ps | 78.12 | 52.74 | 1.481 |
| A energy, rise plus fall | fJ | 34.06 | 41.64 | 0.818 |
| A capacitance | fF | 4.58 | 1.50 | 3.051 |
| leakage, worst state | pW | 206.24 | 409.82 | 0.503 |

## Corner ss (1.08 V, 125 C)

The kit's figures are from `sg13g2_stdcell_slow_1p08V_125C.lib`.

### `fl_inv_1` beside `sg13g2_inv_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to Y rise delay | ps | 83.69 | 80.89 | 1.035 |
| A to Y fall delay | ps | 77.44 | 76.70 | 1.010 |
| A to Y rise slew | ps | 63.04 | 69.54 | 0.906 |
| A to Y fall slew | ps | 50.61 | 58.12 | 0.871 |
| A energy, rise plus fall | fJ | 3.38 | 2.65 | 1.272 |
| A capacitance | fF | 4.02 | 2.70 | 1.486 |
| leakage, worst state | pW | 475.00 | 477.75 | 0.994 |

### `fl_xnor2_1` beside `sg13g2_xnor2_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to Y rise delay | ps | 176.21 | 168.10 | 1.048 |
| A to Y fall delay | ps | 203.70 | 146.75 | 1.388 |
| A to Y rise slew | ps | 212.82 | 149.29 | 1.425 |
| A to Y fall slew | ps | 245.23 | 110.16 | 2.226 |
| B to Y rise delay | ps | 204.42 | 157.46 | 1.298 |
| B to Y fall delay | ps | 284.32 | 135.34 | 2.101 |
| B to Y rise slew | ps | 218.61 | 151.40 | 1.444 |
| B to Y fall slew | ps | 248.82 | 100.04 | 2.487 |
| A energy, rise plus fall, when !B | fJ | 9.85 | 7.90 | 1.247 |
| A energy, rise plus fall, when B | fJ | 13.00 | 11.83 | 1.099 |
| B energy, rise plus fall, when !A | fJ | 10.04 | 5.99 | 1.676 |
| B energy, rise plus fall, when A | fJ | 12.62 | 11.85 | 1.065 |
| A capacitance | fF | 6.33 | 5.20 | 1.218 |
| B capacitance | fF | 7.34 | 4.79 | 1.532 |
| leakage, worst state | pW | 1725.87 | 1222.57 | 1.412 |

### `fl_dly4_1` beside `sg13g2_dlygate4sd3_1`

| Figure | Unit | Ours | Kit | Ratio |
|---|---|---|---|---|
| A to X rise delay | ps | 351.48 | 607.40 | 0.579 |
| A to X fall delay | ps | 422.03 | 637.13 | 0.662 |
| A to X rise slew | ps | 154.04 | 87.08 | 1.769 |
| A to X fall slew | ps | 129.68 | 84.85 | 1.528 |
| A energy, rise plus fall | fJ | 27.41 | 32.47 | 0.844 |
| A capacitance | fF | 4.45 | 1.42 | 3.140 |
| leakage, worst state | pW | 741.64 | 1928.58 | 0.385 |
