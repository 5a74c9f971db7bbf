# envdet_core characterisation

## 1. Design

`envdet_core` is the detector of the `envdet` block. Its input `rfin` reaches the NMOS gates of the inverter (net `gate`) through the coupling capacitor C_C, and the pseudo-resistor R_B ties them to `vb`, so the DC input sits at `vb` apart from a small offset left by gate current. The PMOS gates (net `pgate`) have a second R_B to `vb` and a decoupling capacitor to `vss`, so at DC both gates sit at `vb` while the carrier reaches the NMOS gates alone. The decoupling capacitor is sized so that the carrier on `pgate` stays below a tenth of that on `gate`, and the `ktran` bench prints the ratio.

The inverter is four repeated instances of the unit `envdet_unit`, whose NMOS and PMOS gates and PMOS n-well are separate ports. Their outputs are joined on the net `det`, which drives a PMOS source follower. The follower sits in its own n-well tied to its source `out`, and a PMOS current source from `vdd` supplies it with the gate on `pbias`, which the bias cell will drive. The n-well of the detector PMOS is the pin `vnw`. The sizes below are hand-chosen starting values from `sizing/hand.json`, and the sizing step of Pigtrim will replace them.

The devices of the cell are listed below.

| Device | Kit device | Size | Connection |
|---|---|---|---|
| unit NMOS, four times | `sg13_lv_nmos` | W 0.3 um, L 2 um | gate on `gate`, drain on `det`, source on `vss` |
| unit PMOS, four times | `sg13_lv_pmos` | W 0.3 um, L 2 um | gate on `pgate`, drain on `det`, source on `vdet`, n-well on `vnw` |
| R_B of the NMOS gates | `sg13_lv_nmos` | W 0.15 um, L 10 um | between `gate` and `vb`, gate on `vdet` |
| R_B of the PMOS gates | `sg13_lv_nmos` | W 0.15 um, L 10 um | between `pgate` and `vb`, gate on `vdet` |
| C_C | `cap_cmim` | 11.5 um by 11.5 um, 200 fF typical | top plate on `gate`, bottom plate on `rfin` |
| decoupling capacitor | `cap_cmim` | 7 um by 5.5 um, 59 fF typical | top plate on `pgate`, bottom plate on `vss` |
| follower | `sg13_lv_pmos` | W 0.3 um, L 0.5 um | gate on `det`, source and n-well on `out`, drain on `vss` |
| current source | `sg13_lv_pmos` | W 0.3 um, L 4 um | gate on `pbias`, source and n-well on `vdd`, drain on `out` |

Both R_B have their gate on `vdet` rather than on the `vb` side. With its gate on the `vb` side R_B runs deep in subthreshold and spreads over four decades across the corners, which left 28 mV of offset at `sf_m20` in the design review (envdet design review, finding R3). With its gate on `vdet` it stays in the megohm range, and Section 4 gives its value at each corner. Note that the R_B and C_C corner then lies near 1 MHz, so the gate node's kT/C noise falls in the baseband band. The input noise stretch row will measure it, and a reference-biased R_B gate is the remedy that the plan allows.

## 2. Ports and layout

The cell has the pins listed below, in the order of the subcircuit, each labelled on metal in the top cell.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.2 V | supply of the follower |
| `vdet` | supply | 0.5 V | detector supply |
| `vss` | ground | 0 V | ground and substrate |
| `rfin` | input | AC coupled | RF input |
| `vb` | input | about 0.13 V to 0.21 V | DC bias of both gate nets |
| `out` | output | Section 3 | follower output, at most 20 fF of load |
| `pbias` | input | bias | gate of the follower's current source |
| `vnw` | input | `vdet` in every bench so far | n-well of the detector PMOS |

The benches also probe the inner nets `gate`, `pgate` and `det`, which are labelled in the top cell, so that extraction keeps their names.

The layout is 30.2 um wide and 12.7 um high. The detector row lies at the bottom with both R_B under it, C_C takes the right half, and the decoupling capacitor lies at the top left, clear of the detector units that the replica in the bias cell has to match. The follower lies left of the row, where the `det` bus ends on its gate in metal2 about 2.4 um past the first drain and crosses no other net on the way. The current source lies above the follower, under the decoupling capacitor, and each has its own n-well.

## 3. Figures at the corners

The `core` bench (`bench/core.sp`) runs on the netlist that signoff extracts from the layout with wiring resistance and capacitance, at each of the 11 corners of the specification, with ngspice's default tolerances. `vnw` is tied to `vdet`, and `pbias` comes from a diode-connected PMOS of the current source's size carrying 20 nA from an ideal source, on a supply of its own. A coarse sweep of `vb` over the whole supply finds V_S, the value of `vb` at which `det` equals `vb`. A window of 20 mV on either side of V_S is then swept in steps of 0.02 mV. A_V and A'_V are the first and second numerical derivatives of `det` with respect to `vb` on that window, and each extreme is the vertex of the parabola through its three nearest points, given with the `vb` at which it lies. The solver's stopping error leaves spikes in the second derivative at coarser steps, so the window is also swept at 0.04 mV, and the change of each A'_V extreme between the two sweeps is given as a figure of its own. An extreme found on the edge of the window leaves its figures unprinted, so the rows fail. The current is drawn from `vdet` at V_S. The gate offset is the `gate` voltage minus `vb` at V_S.

The table below gives the detector figures at every corner.

| Corner | V_S (mV) | min A_V | at (mV) | min A'_V (1/V) | at (mV) | change (%) | max A'_V (1/V) | at (mV) | change (%) | I at V_S (nA) | gate offset (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 171.87 | -78.74 | 170.1 | -51266 | 169.0 | 0.12 | 55770 | 172.8 | 0.17 | 43.3 | 4.34 |
| `tt_m20` | 179.49 | -102.29 | 177.9 | -104760 | 177.2 | 0.28 | 110845 | 180.5 | 0.42 | 12.2 | 3.26 |
| `tt_85` | 162.01 | -60.60 | 160.3 | -24699 | 158.7 | 0.04 | 28618 | 162.6 | 0.07 | 132 | 6.70 |
| `ss_m20` | 182.88 | -109.49 | 181.3 | -126761 | 180.7 | 0.38 | 120922 | 183.9 | 0.50 | 1.36 | 1.82 |
| `ss_85` | 168.65 | -68.28 | 166.8 | -34442 | 165.6 | 0.06 | 34656 | 169.4 | 0.10 | 36.1 | 2.36 |
| `ff_m20` | 177.93 | -79.93 | 176.5 | -53677 | 175.1 | 0.13 | 71122 | 179.0 | 0.26 | 91.6 | 6.90 |
| `ff_85` | 157.12 | -52.67 | 155.6 | -16650 | 153.7 | 0.03 | 22189 | 157.3 | 0.06 | 385 | 19.40 |
| `sf_m20` | 210.25 | -100.05 | 208.9 | -100362 | 208.2 | 0.28 | 106145 | 211.6 | 0.41 | 12.5 | 2.46 |
| `sf_85` | 193.03 | -59.58 | 191.9 | -23903 | 190.2 | 0.05 | 27639 | 194.2 | 0.08 | 134 | 3.42 |
| `fs_m20` | 151.10 | -104.18 | 149.2 | -108241 | 148.5 | 0.31 | 115435 | 151.7 | 0.43 | 12.5 | 5.06 |
| `fs_85` | 133.28 | -61.40 | 131.1 | -25256 | 129.4 | 0.05 | 29471 | 133.2 | 0.08 | 132 | 13.12 |

The table below gives the follower and the PMOS gates at V_S: the level of `out`, the current drawn from `vdd`, and the offset of each gate net from `vb`.

| Corner | V_S (mV) | out at V_S (mV) | I from vdd (nA) | gate offset (uV) | pgate offset (uV) |
|---|---|---|---|---|---|
| `tt_27` | 171.87 | 492.5 | 20.16 | 4.34 | 4.83 |
| `tt_m20` | 179.49 | 536.4 | 20.15 | 3.26 | 3.50 |
| `tt_85` | 162.01 | 430.5 | 20.17 | 6.70 | 7.77 |
| `ss_m20` | 182.88 | 594.1 | 20.09 | 1.82 | 1.94 |
| `ss_85` | 168.65 | 493.8 | 20.12 | 2.36 | 2.67 |
| `ff_m20` | 177.93 | 472.5 | 20.23 | 6.90 | 7.74 |
| `ff_85` | 157.12 | 361.1 | 20.24 | 19.40 | 22.90 |
| `sf_m20` | 210.25 | 535.9 | 20.18 | 2.46 | 3.36 |
| `sf_85` | 193.03 | 429.2 | 20.19 | 3.42 | 5.51 |
| `fs_m20` | 151.10 | 535.3 | 20.13 | 5.06 | 5.17 |
| `fs_85` | 133.28 | 430.2 | 20.16 | 13.12 | 13.83 |

These are characterisation figures, not rows of the specification. The project bounds three of them in every sign-off run: the gate offset below 1 mV (`core_gate_offset`), and the change of each A'_V extreme below 1 percent (`core_avp_min_convergence` and `core_avp_max_convergence`). The k rows need the trim code that Pigtrim will choose, so they stand in `signoff/pending`.

## 4. R_B and the gate offset

The table below gives R_B and the gate current into `gate` at each corner, from a separate schematic run of `bench/gate_offset.tcl` at the bench's V_S. The deck holds `gate` and `pgate` at V_S with sources of their own and sets `vb` to V_S as well, so the source on `gate` takes the gate current of every device on that net. `vb` is then moved down by 1 mV to give R_B. The hand offset is their product, and the bench offset is the extracted figure of Section 3.

| Corner | R_B (MOhm) | gate current (pA) | hand offset (uV) | bench offset (uV) |
|---|---|---|---|---|
| `tt_27` | 1.49 | 2.908 | 4.32 | 4.34 |
| `tt_m20` | 1.73 | 1.866 | 3.24 | 3.26 |
| `tt_85` | 1.38 | 4.850 | 6.68 | 6.70 |
| `ss_m20` | 5.10 | 0.354 | 1.80 | 1.82 |
| `ss_85` | 2.37 | 0.988 | 2.35 | 2.36 |
| `ff_m20` | 0.91 | 7.545 | 6.87 | 6.90 |
| `ff_85` | 0.93 | 20.783 | 19.36 | 19.40 |
| `sf_m20` | 4.63 | 0.526 | 2.44 | 2.46 |
| `sf_85` | 2.21 | 1.546 | 3.41 | 3.42 |
| `fs_m20` | 0.96 | 5.252 | 5.04 | 5.06 |
| `fs_85` | 0.98 | 13.368 | 13.09 | 13.12 |

The project row `core_gate_offset` holds the offset below 1 mV in every sign-off run. At `sf_m20` the bench figure is compared with the hand figure in CI (`make gate-offset`), and must agree in sign and within 20 percent. The R_B and C_C corner must stay at least 10 times below the 100 MHz carrier at `ff_85`, where R_B is least. With the R_B of the table and the best-case C_C it lies near 1 MHz.

## 5. Run

The figures come from `make test`, which runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, and are read from its `spec/values.csv`. `bench/core_table.tcl` puts them into this document (`make docs`, from `doc/core_characterisation.md.in`) and runs the R_B deck of Section 4 at each corner, and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
