# envdet_core characterisation

## 1. Design

`envdet_core` is the detector of the `envdet` block. Its input `rfin` reaches the inverter gate through the coupling capacitor C_C, and the pseudo-resistor R_B ties the gate to `vb`, so the DC input sits at `vb` apart from a small offset left by gate current. The inverter is four repeated instances of the unit `envdet_unit`, whose NMOS and PMOS gates and PMOS n-well are separate ports. In this cell one strap joins the NMOS and PMOS gates and another joins the n-well to `vdet`, so a later cell can drive them apart. The sizes below are hand-chosen starting values from `sizing/hand.json`, and the sizing step of Pigtrim will replace them.

The devices of the cell are listed below.

| Device | Kit device | Size | Connection |
|---|---|---|---|
| unit NMOS, four times | `sg13_lv_nmos` | W 0.3 um, L 2 um | gate, out, vss |
| unit PMOS, four times | `sg13_lv_pmos` | W 0.3 um, L 2 um | gate, out, vdet, n-well on vdet |
| R_B | `sg13_lv_nmos` | W 0.15 um, L 10 um | between gate and vb, gate on vdet |
| C_C | `cap_cmim` | 11.5 um by 11.5 um, 200 fF typical | top plate on gate, bottom plate on rfin |

The gate of R_B sits on `vdet` rather than on the `vb` side. With its gate on the `vb` side R_B runs deep in subthreshold and spreads over four decades across the corners, which left 28 mV of offset at `sf_m20` in the design review (envdet design review, finding R3). With its gate on `vdet` it stays in the megohm range, and Section 4 gives its value at each corner. Note that the R_B and C_C corner then lies near 1 MHz, so the gate node's kT/C noise falls in the baseband band. The input noise stretch row will measure it, and a reference-biased R_B gate is the remedy that the plan allows.

## 2. Ports

The cell has the pins listed below, each labelled on metal in the top cell.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdet` | supply | 0.5 V | detector supply |
| `vss` | ground | 0 V | ground and substrate |
| `rfin` | input | AC coupled | RF input |
| `vb` | input | about 0.13 V to 0.21 V | DC bias of the inverter gate |
| `out` | output | 0 V to 0.5 V | baseband output |

## 3. Figures at the corners

The `core` bench (`bench/core.sp`) runs on the netlist that signoff extracts from the layout with wiring resistance and capacitance, at each of the 11 corners of the specification, with ngspice's default tolerances. A coarse sweep of `vb` over the whole supply finds V_S, the value of `vb` at which `out` equals `vb`. A window of 20 mV on either side of V_S is then swept in steps of 0.02 mV. A_V and A'_V are the first and second numerical derivatives of `out` with respect to `vb` on that window, and each extreme is the vertex of the parabola through its three nearest points, given with the `vb` at which it lies. The solver's stopping error leaves spikes in the second derivative at coarser steps, so the window is also swept at 0.04 mV, and the change of each A'_V extreme between the two sweeps is given as a figure of its own. An extreme found on the edge of the window leaves its figures unprinted, so the rows fail. The current is drawn from `vdet` at V_S. The gate offset is the inverter gate voltage minus `vb` at V_S.

The table below gives the figures at every corner.

| Corner | V_S (mV) | min A_V | at (mV) | min A'_V (1/V) | at (mV) | change (%) | max A'_V (1/V) | at (mV) | change (%) | I at V_S (nA) | gate offset (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 171.87 | -78.74 | 170.1 | -51262 | 169.0 | 0.13 | 55768 | 172.8 | 0.17 | 43.3 | 4.69 |
| `tt_m20` | 179.49 | -102.28 | 177.9 | -104746 | 177.2 | 0.29 | 110842 | 180.5 | 0.42 | 12.2 | 3.45 |
| `tt_85` | 162.01 | -60.60 | 160.3 | -24694 | 158.7 | 0.05 | 28615 | 162.6 | 0.08 | 132 | 7.43 |
| `ss_m20` | 182.88 | -109.49 | 181.3 | -126616 | 180.7 | 0.49 | 120931 | 183.9 | 0.49 | 1.36 | 1.93 |
| `ss_85` | 168.65 | -68.28 | 166.8 | -34437 | 165.6 | 0.07 | 34656 | 169.4 | 0.10 | 36.1 | 2.59 |
| `ff_m20` | 177.93 | -79.92 | 176.5 | -53673 | 175.1 | 0.13 | 71117 | 179.0 | 0.26 | 91.6 | 7.43 |
| `ff_85` | 157.12 | -52.67 | 155.6 | -16649 | 153.7 | 0.02 | 22186 | 157.3 | 0.06 | 385 | 21.53 |
| `sf_m20` | 210.25 | -100.04 | 208.9 | -100340 | 208.2 | 0.28 | 106142 | 211.6 | 0.40 | 12.5 | 3.24 |
| `sf_85` | 193.03 | -59.58 | 191.9 | -23902 | 190.2 | 0.04 | 27632 | 194.2 | 0.09 | 134 | 5.12 |
| `fs_m20` | 151.10 | -104.18 | 149.2 | -108243 | 148.5 | 0.31 | 115441 | 151.7 | 0.42 | 12.5 | 5.13 |
| `fs_85` | 133.28 | -61.40 | 131.1 | -25255 | 129.4 | 0.05 | 29472 | 133.2 | 0.08 | 132 | 13.47 |

These are characterisation figures, not rows of the specification. The project bounds three of them in every sign-off run: the gate offset below 1 mV (`core_gate_offset`), and the change of each A'_V extreme below 1 percent (`core_avp_min_convergence` and `core_avp_max_convergence`). The k rows need the trim code that Pigtrim will choose, so they stand in `signoff/pending`.

## 4. R_B and the gate offset

The table below gives R_B and the gate current into the inverter input node at each corner, from a separate schematic run of `bench/gate_offset.tcl` at the bench's V_S. The node is held at V_S with `vb` also at V_S, so the holding source takes the gate current of every device on the node, then `vb` is moved down by 1 mV to give R_B. The hand offset is their product, and the bench offset is the extracted figure of Section 3.

| Corner | R_B (MOhm) | gate current (pA) | hand offset (uV) | bench offset (uV) |
|---|---|---|---|---|
| `tt_27` | 1.49 | 3.203 | 4.76 | 4.69 |
| `tt_m20` | 1.73 | 2.014 | 3.49 | 3.45 |
| `tt_85` | 1.38 | 5.468 | 7.53 | 7.43 |
| `ss_m20` | 5.10 | 0.384 | 1.96 | 1.93 |
| `ss_85` | 2.37 | 1.109 | 2.63 | 2.59 |
| `ff_m20` | 0.91 | 8.278 | 7.54 | 7.43 |
| `ff_85` | 0.93 | 23.438 | 21.83 | 21.53 |
| `sf_m20` | 4.63 | 0.760 | 3.52 | 3.24 |
| `sf_85` | 2.21 | 2.469 | 5.45 | 5.12 |
| `fs_m20` | 0.96 | 5.347 | 5.13 | 5.13 |
| `fs_85` | 0.98 | 13.779 | 13.49 | 13.47 |

The project row `core_gate_offset` holds the offset below 1 mV in every sign-off run. At `sf_m20` the bench figure is compared with the hand figure in CI (`make gate-offset`), and must agree in sign and within 20 percent. The R_B and C_C corner must stay at least 10 times below the 100 MHz carrier at `ff_85`, where R_B is least. With the R_B of the table and the best-case C_C it lies near 1 MHz.

## 5. Run

The figures come from `make test`, which runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, and are read from its `spec/values.csv`. `bench/core_table.tcl` puts them into this document (`make docs`, from `doc/core_characterisation.md.in`) and runs the R_B deck of Section 4 at each corner, and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
