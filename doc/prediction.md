# Pigtrim's predictions against the extracted detector core

## 1. Method

Pigtrim predicts the detector's transfer curve from each corner's parameter tables at the detector's channel length, with the gate offset of R_B added to the input. It gives two forms of the prediction.

- The shift form solves equation 12 of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section III) with each device's tabulated shift of V_GS against V_DS in place of lambda_DS times V_DS. The shift table is extracted at the device's operating current from 20 mV to V_DD in steps of 10 mV (Subthreshold parameters of the detector devices, Section 1). A natural cubic spline passes through its knots and runs on straight beyond them, so the shift is smooth to its second derivative. A_V and A'_V are the exact first and second derivatives of the solved curve. The specification's rows judge this form.
- The paper's form takes equations 12 to 20 with the constant lambda_DS of Table I, as the paper does. Its A'_V extremes are always equal and opposite, because equations 12 to 17 are point-symmetric about the input at which V_OUT is V_DD/2.

The `predict` bench (`bench/predict.tcl`) compares both with the deck of the `core` bench on the extracted `envdet_core` at the same corner. That deck finds V_S on a coarse sweep of `vb` over the whole supply, then sweeps a window of 20 mV on either side of it in steps of 0.02 mV. A_V and A'_V are the first and second derivatives of `out` on that window, and each extreme is the vertex of the parabola through its three nearest points. The same window swept at 0.04 mV must give each A'_V extreme within 1 percent (the project rows `core_avp_min_convergence` and `core_avp_max_convergence`). The specification holds the V_S error to 10 mV, the minimum A_V to 15 percent and each A'_V extreme to 20 percent.

## 2. Results

The first table gives, for each prediction row of the specification, its bound, the number of corners that meet it and the worst figure of the shift form with its corner.

| Row | Bound | Corners met | Worst | at |
|---|---|---|---|---|
| V_S error (mV) | 10 | 11 of 11 | 0.03 | `ff_85` |
| min A_V error (%) | 15 | 11 of 11 | 2.98 | `ff_85` |
| min A'_V error (%) | 20 | 11 of 11 | 7.95 | `ff_85` |
| max A'_V error (%) | 20 | 11 of 11 | 5.92 | `ff_85` |

The second table gives the figures of the shift form and of ngspice at every corner, with the errors that the rows judge.

| Corner | V_S Pigtrim (mV) | V_S ngspice (mV) | error (mV) | min A_V Pigtrim | min A_V ngspice | error (%) | min A'_V Pigtrim | min A'_V ngspice | error (%) | max A'_V Pigtrim | max A'_V ngspice | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 180.33 | 180.34 | 0.01 | -76.92 | -76.13 | 1.0 | -48680 | -47164 | 3.2 | 52086 | 52413 | 0.6 |
| `tt_m20` | 226.59 | 226.60 | 0.01 | -83.09 | -82.02 | 1.3 | -62876 | -60635 | 3.7 | 73619 | 73459 | 0.2 |
| `tt_85` | 131.08 | 131.09 | 0.01 | -67.54 | -66.75 | 1.2 | -32684 | -31508 | 3.7 | 34678 | 34127 | 1.6 |
| `ss_m20` | 232.76 | 232.75 | 0.01 | -98.91 | -98.82 | 0.1 | -101659 | -100717 | 0.9 | 99758 | 100954 | 1.2 |
| `ss_85` | 197.92 | 197.93 | 0.01 | -63.15 | -62.59 | 0.9 | -28699 | -27879 | 2.9 | 30200 | 29758 | 1.5 |
| `ff_m20` | 163.35 | 163.37 | 0.01 | -88.09 | -86.64 | 1.7 | -69489 | -66024 | 5.2 | 84773 | 84245 | 0.6 |
| `ff_85` | 108.78 | 108.81 | 0.03 | -63.12 | -61.29 | 3.0 | -26466 | -24518 | 7.9 | 31506 | 29744 | 5.9 |
| `sf_m20` | 257.75 | 257.75 | 0.00 | -81.24 | -80.39 | 1.1 | -60393 | -58372 | 3.5 | 70884 | 70526 | 0.5 |
| `sf_85` | 161.91 | 161.92 | 0.01 | -66.15 | -65.42 | 1.1 | -31281 | -30290 | 3.3 | 32968 | 32740 | 0.7 |
| `fs_m20` | 197.79 | 197.80 | 0.01 | -84.23 | -83.09 | 1.4 | -64442 | -61785 | 4.3 | 75166 | 75599 | 0.6 |
| `fs_85` | 109.95 | 109.97 | 0.01 | -67.31 | -66.27 | 1.6 | -31835 | -30618 | 4.0 | 34680 | 33930 | 2.2 |

The third table sets the errors of the two forms side by side. The last column is the least error that any prediction with equal and opposite A'_V extremes could reach against the simulated pair, (|max| - |min|) / (|max| + |min|), which bounds the paper's form from below.

| Corner | V_S shift (mV) | V_S paper (mV) | min A_V shift (%) | min A_V paper (%) | min A'_V shift (%) | min A'_V paper (%) | max A'_V shift (%) | max A'_V paper (%) | equal-lobe share (%) |
|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 0.01 | 0.08 | 1.0 | 11.3 | 3.2 | 10.7 | 0.6 | 19.7 | 5.3 |
| `tt_m20` | 0.01 | 0.02 | 1.3 | 9.5 | 3.7 | 8.7 | 0.2 | 24.6 | 9.6 |
| `tt_85` | 0.01 | 0.02 | 1.2 | 8.3 | 3.7 | 14.5 | 1.6 | 21.0 | 4.0 |
| `ss_m20` | 0.01 | 0.00 | 0.1 | 5.2 | 0.9 | 26.4 | 1.2 | 26.5 | 0.1 |
| `ss_85` | 0.01 | 0.04 | 0.9 | 9.8 | 2.9 | 12.6 | 1.5 | 18.2 | 3.3 |
| `ff_m20` | 0.01 | 0.07 | 1.7 | 8.2 | 5.2 | 8.8 | 0.6 | 28.5 | 12.1 |
| `ff_85` | 0.03 | 0.28 | 3.0 | 4.2 | 7.9 | 27.7 | 5.9 | 40.4 | 9.6 |
| `sf_m20` | 0.00 | 0.00 | 1.1 | 9.5 | 3.5 | 8.9 | 0.5 | 24.6 | 9.4 |
| `sf_85` | 0.01 | 0.03 | 1.1 | 8.1 | 3.3 | 14.9 | 0.7 | 21.2 | 3.9 |
| `fs_m20` | 0.01 | 0.05 | 1.4 | 9.6 | 4.3 | 7.8 | 0.6 | 24.7 | 10.1 |
| `fs_85` | 0.01 | 0.08 | 1.6 | 7.0 | 4.0 | 15.3 | 2.2 | 23.5 | 5.1 |

## 3. Grid study

The sizing search will rely on these predictions over the whole grid, so `study/grid_study.tcl` holds them against single inverters of the unit width at every channel length of the grid, at `tt_27`, `ss_m20` and `ff_85`. Each inverter stands in for `envdet_core` in the deck of the `core` bench, with its gate on `vb` and no R_B, so it is measured exactly as the core is, on the schematic and at the converged step. The study rejects a sweep whose A'_V extremes move by more than 1 percent at twice the step. Three forms are compared: the shift form with its natural cubic spline, the same shift table through a monotone cubic (the Fritsch and Butland form of scipy's `PchipInterpolator`), and the paper's form. The last column holds each form against the bounds of the specification's prediction rows. These figures bound no row, and a size of the shift form that misses them is listed in `signoff/pending`.

| Corner | L (um) | Form | V_S error (mV) | min A_V error (%) | min A'_V error (%) | max A'_V error (%) | Within the rows |
|---|---|---|---|---|---|---|---|
| `tt_27` | 0.5 | shift | 0.01 | 0.2 | 2.0 | 1.6 | yes |
| `tt_27` | 0.5 | monotone | 0.01 | 0.2 | 3.8 | 1.1 | yes |
| `tt_27` | 0.5 | paper | 0.04 | 3.0 | 8.3 | 5.3 | yes |
| `tt_27` | 1 | shift | 0.00 | 0.5 | 2.4 | 0.9 | yes |
| `tt_27` | 1 | monotone | 0.00 | 0.5 | 7.1 | 5.0 | yes |
| `tt_27` | 1 | paper | 0.07 | 7.3 | 10.4 | 9.0 | yes |
| `tt_27` | 2 | shift | 0.01 | 0.9 | 3.1 | 0.3 | yes |
| `tt_27` | 2 | monotone | 0.01 | 0.9 | 4.6 | 3.7 | yes |
| `tt_27` | 2 | paper | 0.09 | 11.1 | 12.5 | 19.5 | yes |
| `tt_27` | 4 | shift | 0.01 | 1.1 | 4.0 | 1.2 | yes |
| `tt_27` | 4 | monotone | 0.01 | 1.1 | 15.0 | 13.7 | yes |
| `tt_27` | 4 | paper | 0.09 | 14.1 | 13.9 | 26.1 | no |
| `ss_m20` | 0.5 | shift | 0.01 | 0.1 | 0.4 | 0.2 | yes |
| `ss_m20` | 0.5 | monotone | 0.01 | 0.1 | 0.2 | 1.4 | yes |
| `ss_m20` | 0.5 | paper | 0.02 | 2.3 | 18.7 | 2.1 | yes |
| `ss_m20` | 1 | shift | 0.01 | 0.0 | 0.6 | 0.8 | yes |
| `ss_m20` | 1 | monotone | 0.01 | 0.0 | 8.2 | 3.0 | yes |
| `ss_m20` | 1 | paper | 0.04 | 1.4 | 28.6 | 17.3 | no |
| `ss_m20` | 2 | shift | 0.00 | 0.0 | 0.5 | 1.7 | yes |
| `ss_m20` | 2 | monotone | 0.00 | 0.0 | 4.1 | 10.4 | yes |
| `ss_m20` | 2 | paper | 0.06 | 0.1 | 35.0 | 31.8 | no |
| `ss_m20` | 4 | shift | 0.00 | 0.1 | 1.5 | 2.4 | yes |
| `ss_m20` | 4 | monotone | 0.00 | 0.0 | 11.2 | 11.9 | yes |
| `ss_m20` | 4 | paper | 0.07 | 2.3 | 37.6 | 40.1 | no |
| `ff_85` | 0.5 | shift | 0.04 | 1.9 | 6.1 | 3.7 | yes |
| `ff_85` | 0.5 | monotone | 0.04 | 1.9 | 8.4 | 11.7 | yes |
| `ff_85` | 0.5 | paper | 0.27 | 8.1 | 17.2 | 27.4 | no |
| `ff_85` | 1 | shift | 0.07 | 3.1 | 7.9 | 6.7 | yes |
| `ff_85` | 1 | monotone | 0.07 | 3.1 | 8.6 | 22.1 | no |
| `ff_85` | 1 | paper | 0.56 | 19.6 | 41.0 | 53.0 | no |
| `ff_85` | 2 | shift | 0.08 | 3.9 | 9.6 | 8.8 | yes |
| `ff_85` | 2 | monotone | 0.08 | 3.9 | 9.8 | 25.9 | no |
| `ff_85` | 2 | paper | 0.91 | 33.0 | 61.9 | 71.4 | no |
| `ff_85` | 4 | shift | 0.09 | 4.5 | 10.6 | 10.9 | yes |
| `ff_85` | 4 | monotone | 0.09 | 4.5 | 11.1 | 29.2 | no |
| `ff_85` | 4 | paper | 1.24 | 45.0 | 76.0 | 82.9 | no |

## 4. Findings

With a constant lambda_DS the gain of equation 14 is set at the centre by a chord of the output conductance between V_DS of 0.1 V and 0.4 V. The output conductance of the kit's devices changes with V_DS, most below 0.15 V where the linear-region device of each lobe sits, so the paper's form misses the A'_V extremes and, at the fast hot corner, the minimum A_V. The tabulated shift carries that change into the solve, which moves the A'_V extremes apart as the simulated ones are and brings the figures within the rows.

The shift table was first put through a monotone cubic, which keeps the shift rising wherever the table rises. Its second derivative is only piecewise linear and jumps at every knot, and A'_V takes the second derivative of the shift directly, so the monotone form overstates the A'_V extremes where the shift bends most. The natural cubic spline is smooth to its second derivative, and it is the form that Pigtrim uses. The grid study above gives both on the same tables.

## 5. Run

The figures above come from `make test`. It runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, which writes each corner's `predict` log, and `make grid-study`, which writes `build/study/grid.csv`. `bench/predict_table.tcl` turns both into this document (`make docs`, from `doc/prediction.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
