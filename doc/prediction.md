# Pigtrim's predictions against the extracted detector core

## 1. Method

Pigtrim solves equations 12 to 20 of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section III) on each corner's parameter table at the detector's channel length, with the gate offset of R_B added to the input. The `predict` bench (`bench/predict.tcl`) compares the result with the deck of the `core` bench on the extracted `envdet_core` at the same corner. That deck finds V_S on a coarse sweep of `vb` over the whole supply, then sweeps a window of 20 mV on either side of it in steps of 0.02 mV. A_V and A'_V are the first and second derivatives of `out` on that window, and each extreme is the vertex of the parabola through its three nearest points. The same window swept at 0.04 mV must give each A'_V extreme within 1 percent (the project rows `core_avp_min_convergence` and `core_avp_max_convergence`). The specification holds the V_S error to 10 mV, the minimum A_V to 15 percent and each A'_V extreme to 20 percent.

Equations 12 to 17 are point-symmetric about the input at which V_OUT is V_DD/2, so the predicted A'_V extremes are always equal and opposite. The simulated lobes differ, so even a perfect equal-lobe prediction leaves an error in at least one of them. The last column gives that least error, (|max| - |min|) / (|max| + |min|), which is the share of the 20 percent tolerance that the symmetry alone uses at each corner.

## 2. Results

The first table gives, for each prediction row of the specification, its bound, the number of corners that meet it and the worst figure with its corner.

| Row | Bound | Corners met | Worst | at |
|---|---|---|---|---|
| V_S error (mV) | 10 | 11 of 11 | 0.91 | `ff_85` |
| min A_V error (%) | 15 | 10 of 11 | 32.96 | `ff_85` |
| min A'_V error (%) | 20 | 3 of 11 | 61.88 | `ff_85` |
| max A'_V error (%) | 20 | 2 of 11 | 71.40 | `ff_85` |

The second table gives the figures of both sides and the errors that the specification rows judge. Pigtrim's two A'_V extremes are equal in size, so one column gives both.

| Corner | V_S Pigtrim (mV) | V_S ngspice (mV) | error (mV) | min A_V Pigtrim | min A_V ngspice | error (%) | A'_V peak Pigtrim | min A'_V ngspice | error (%) | max A'_V ngspice | error (%) | equal-lobe share (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 171.78 | 171.87 | 0.09 | -87.46 | -78.74 | 11.1 | 44847 | -51262 | 12.5 | 55768 | 19.6 | 4.2 |
| `tt_m20` | 179.44 | 179.49 | 0.06 | -106.06 | -102.28 | 3.7 | 77216 | -104746 | 26.3 | 110842 | 30.3 | 2.8 |
| `tt_85` | 162.10 | 162.01 | 0.10 | -60.75 | -60.60 | 0.2 | 18992 | -24694 | 23.1 | 28615 | 33.6 | 7.4 |
| `ss_m20` | 182.81 | 182.88 | 0.06 | -109.56 | -109.49 | 0.1 | 82382 | -126616 | 34.9 | 120931 | 31.9 | 2.3 |
| `ss_85` | 168.57 | 168.65 | 0.08 | -76.52 | -68.28 | 12.1 | 30190 | -34437 | 12.3 | 34656 | 12.9 | 0.3 |
| `ff_m20` | 177.88 | 177.93 | 0.05 | -86.57 | -79.92 | 8.3 | 51384 | -53673 | 4.2 | 71117 | 27.7 | 14.0 |
| `ff_85` | 158.03 | 157.12 | 0.91 | -35.31 | -52.67 | 33.0 | 6346 | -16649 | 61.9 | 22186 | 71.4 | 14.3 |
| `sf_m20` | 210.23 | 210.25 | 0.02 | -103.64 | -100.04 | 3.6 | 73635 | -100340 | 26.6 | 106142 | 30.6 | 2.8 |
| `sf_85` | 193.07 | 193.03 | 0.04 | -59.69 | -59.58 | 0.2 | 18324 | -23902 | 23.3 | 27632 | 33.7 | 7.2 |
| `fs_m20` | 151.02 | 151.10 | 0.08 | -108.30 | -104.18 | 4.0 | 80498 | -108243 | 25.7 | 115440 | 30.3 | 3.2 |
| `fs_85` | 133.46 | 133.28 | 0.19 | -61.26 | -61.40 | 0.2 | 19326 | -25255 | 23.5 | 29472 | 34.4 | 7.7 |

## 3. Findings

V_S is predicted well at every corner, because the fit places each device's window at its own operating point. The A'_V extremes and, at the fast hot corner, the minimum A_V are predicted too small. The gain of equation 14 is set at the centre by lambda_DS, which equation 8 makes a constant, measured between V_DS of 0.1 V and 0.4 V. The output conductance of the kit's devices changes with V_DS, most below 0.15 V where the linear-region device of each lobe sits, so the gain falls off away from the centre faster than the model allows. The rows that are unmet stand in `signoff/pending`.

## 4. Run

The figures above come from `make test`, which runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built and writes each corner's `predict` log. `bench/predict_table.tcl` turns those logs into this document (`make docs`, from `doc/prediction.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
