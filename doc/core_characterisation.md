# envdet_core characterisation

## 1. Design

`envdet_core` is the detector of the `envdet` block. Its input `rfin` reaches the NMOS gates of the inverter (net `gate`) through the coupling capacitor C_C, and the pseudo-resistor R_B ties them to `vb`, so the DC input sits at `vb` apart from a small offset left by gate current. The PMOS gates (net `pgate`) have a second R_B to `vb` and a decoupling capacitor to `vss`, so at DC both gates sit at `vb` while the carrier reaches the NMOS gates alone. The decoupling capacitor is sized so that the carrier on `pgate` stays below a tenth of that on `gate`, and the `ktran` bench prints the ratio.

The inverter is built of repeated instances of the unit `envdet_unit`, whose NMOS and PMOS gates and PMOS n-well are separate ports. The present sizing has one instance, the count that the gain study of the transient study led to. The outputs are joined on the net `det`, which drives a PMOS source follower. The follower sits in its own n-well tied to its source `out`, and a PMOS current source from `vdd` supplies it with the gate on `pbias`, which the bias cell will drive. The n-well of the detector PMOS is the pin `vnw`, which every bench drives at the voltage of `sizing/well.csv` for its corner until the bias cell drives it. The sizes below are hand-chosen starting values from `sizing/hand.json`, and the sizing step of Pigtrim will replace them.

The devices of the cell are listed below.

| Device | Kit device | Size | Connection |
|---|---|---|---|
| unit NMOS, one in each unit | `sg13_lv_nmos` | W 0.3 um, L 2 um | gate on `gate`, drain on `det`, source on `vss` |
| unit PMOS, one in each unit | `sg13_lv_pmos` | W 0.3 um, L 2 um | gate on `pgate`, drain on `det`, source on `vdet`, n-well on `vnw` |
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
| `vb` | input | 0.10 V to 0.26 V, just below the V_S of Section 3 at each corner, from a source of low impedance at the 1 MHz tone | DC bias of both gate nets |
| `out` | output | Section 3 | follower output, at most 20 fF of load |
| `pbias` | input | gate voltage of a diode-connected PMOS of W 0.3 um, L 4 um carrying 20 nA | gate of the follower's current source |
| `vnw` | input | the voltage of `sizing/well.csv` at each corner, from a bench source | n-well of the detector PMOS |

The R_B currents that the carrier rectifies return through `vb`, so a source of high impedance at the tone moves both gate nets at the tone, and the inverter's response to that subtracts from k. `vb` must therefore be buffered or decoupled to `vss`. Every figure of this document and of the transient study is taken with `vb` from an ideal source, `vdet` at exactly 0.5 V and `pbias` from the diode of the table at 20 nA. V_S moves with `vdet` and with the voltage of `vnw`, so the bias that drives `vb` must follow both.

The benches also probe the inner nets `gate`, `pgate` and `det`, which are labelled in the top cell, so that extraction keeps their names.

The layout is 26.9 um wide and 12.7 um high with one unit. The detector row lies at the bottom with both R_B under it, C_C takes the right half, and the decoupling capacitor lies at the top left, clear of the detector units that the replica in the bias cell has to match. The follower lies left of the row, where the `det` bus ends on its gate in metal2 about 2.4 um past the first drain and crosses no other net on the way. The current source lies above the follower, under the decoupling capacitor, and each has its own n-well.

## 3. Figures at the corners

The `core` bench (`bench/core.sp`) runs on the netlist that signoff extracts from the layout with wiring resistance and capacitance, at each of the 11 corners of the specification, with ngspice's default tolerances. `vnw` is driven from a source of its own at the corner's voltage of `sizing/well.csv`, and `pbias` comes from a diode-connected PMOS of the current source's size carrying 20 nA from an ideal source, on a supply of its own. A coarse sweep of `vb` over the whole supply finds V_S, the value of `vb` at which `det` equals `vb`. A window of 20 mV on either side of V_S is then swept in steps of 0.02 mV. A_V and A'_V are the first and second numerical derivatives of `det` with respect to `vb` on that window, and each extreme is the vertex of the parabola through its three nearest points, given with the `vb` at which it lies. The solver's stopping error leaves spikes in the second derivative at coarser steps, so the window is also swept at 0.04 mV, and the change of each A'_V extreme between the two sweeps is given as a figure of its own. An extreme found on the edge of the window leaves its figures unprinted, so the rows fail. The current is drawn from `vdet` at V_S. The gate offset is the `gate` voltage minus `vb` at V_S.

The table below gives the detector figures at every corner.

| Corner | V_S (mV) | min A_V | at (mV) | min A'_V (1/V) | at (mV) | change (%) | max A'_V (1/V) | at (mV) | change (%) | I at V_S (nA) | gate offset (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 180.34 | -76.13 | 178.7 | -47164 | 177.5 | 0.11 | 52413 | 181.4 | 0.18 | 14 | 4.36 |
| `tt_m20` | 226.60 | -82.02 | 225.5 | -60635 | 224.4 | 0.16 | 73459 | 228.3 | 0.25 | 16.7 | 3.29 |
| `tt_85` | 131.09 | -66.75 | 128.8 | -31508 | 127.4 | 0.06 | 34127 | 131.1 | 0.09 | 15.9 | 7.84 |
| `ss_m20` | 232.75 | -98.82 | 231.6 | -100717 | 230.9 | 0.25 | 100954 | 234.4 | 0.43 | 2.34 | 2.45 |
| `ss_85` | 197.93 | -62.59 | 196.6 | -27879 | 195.2 | 0.05 | 29758 | 199.2 | 0.08 | 18.8 | 2.27 |
| `ff_m20` | 163.37 | -86.64 | 161.7 | -66024 | 160.5 | 0.17 | 84245 | 164.2 | 0.30 | 14.1 | 7.48 |
| `ff_85` | 108.81 | -61.29 | 105.9 | -24518 | 104.2 | 0.05 | 29744 | 107.9 | 0.08 | 36.3 | 25.66 |
| `sf_m20` | 257.75 | -80.39 | 257.1 | -58372 | 255.9 | 0.14 | 70526 | 259.9 | 0.24 | 17.4 | 2.58 |
| `sf_85` | 161.92 | -65.42 | 160.1 | -30290 | 158.7 | 0.06 | 32740 | 162.5 | 0.09 | 16.3 | 4.11 |
| `fs_m20` | 197.80 | -83.09 | 196.4 | -61785 | 195.3 | 0.16 | 75599 | 199.2 | 0.27 | 16.9 | 4.64 |
| `fs_85` | 109.97 | -66.27 | 107.1 | -30618 | 105.6 | 0.06 | 33931 | 109.3 | 0.10 | 19.1 | 14.80 |

The table below gives the follower and the PMOS gates at V_S: the level of `out`, the current drawn from `vdd`, and the offset of each gate net from `vb`.

| Corner | V_S (mV) | out at V_S (mV) | I from vdd (nA) | gate offset (uV) | pgate offset (uV) |
|---|---|---|---|---|---|
| `tt_27` | 180.34 | 500.9 | 20.16 | 4.36 | 4.50 |
| `tt_m20` | 226.60 | 583.4 | 20.13 | 3.29 | 3.53 |
| `tt_85` | 131.09 | 399.7 | 20.18 | 7.84 | 8.02 |
| `ss_m20` | 232.75 | 643.9 | 20.06 | 2.45 | 2.64 |
| `ss_85` | 197.93 | 523.0 | 20.11 | 2.27 | 2.40 |
| `ff_m20` | 163.37 | 458.0 | 20.24 | 7.48 | 7.63 |
| `ff_85` | 108.81 | 313.0 | 20.25 | 25.66 | 26.21 |
| `sf_m20` | 257.75 | 583.3 | 20.16 | 2.58 | 3.83 |
| `sf_85` | 161.92 | 398.2 | 20.20 | 4.11 | 4.47 |
| `fs_m20` | 197.80 | 581.9 | 20.11 | 4.64 | 4.75 |
| `fs_85` | 109.97 | 407.0 | 20.16 | 14.80 | 14.92 |

These are characterisation figures, not rows of the specification. The project bounds three of them in every sign-off run: the gate offset below 1 mV (`core_gate_offset`), and the change of each A'_V extreme below 1 percent (`core_avp_min_convergence` and `core_avp_max_convergence`). The k rows need the trim code that Pigtrim will choose, so they stand in `signoff/pending`.

## 4. R_B and the gate offset

The table below gives R_B and the gate current into `gate` at each corner, from a separate schematic run of `bench/gate_offset.tcl` at the bench's V_S. The deck holds `gate` and `pgate` at V_S with sources of their own and sets `vb` to V_S as well, so the source on `gate` takes the gate current of every device on that net. `vb` is then moved down by 1 mV to give R_B. The hand offset is their product, and the bench offset is the extracted figure of Section 3.

| Corner | R_B (MOhm) | gate current (pA) | hand offset (uV) | bench offset (uV) |
|---|---|---|---|---|
| `tt_27` | 1.60 | 2.697 | 4.32 | 4.36 |
| `tt_m20` | 3.43 | 0.913 | 3.13 | 3.29 |
| `tt_85` | 1.15 | 6.803 | 7.83 | 7.84 |
| `ss_m20` | 20.50 | 0.114 | 2.33 | 2.45 |
| `ss_85` | 3.18 | 0.697 | 2.21 | 2.27 |
| `ff_m20` | 0.82 | 9.128 | 7.46 | 7.48 |
| `ff_85` | 0.76 | 33.804 | 25.67 | 25.66 |
| `sf_m20` | 16.40 | 0.126 | 2.06 | 2.58 |
| `sf_85` | 1.72 | 2.385 | 4.11 | 4.11 |
| `fs_m20` | 1.47 | 3.083 | 4.55 | 4.64 |
| `fs_85` | 0.88 | 16.802 | 14.79 | 14.80 |

The project row `core_gate_offset` holds the offset below 1 mV in every sign-off run. At `sf_m20` the bench figure is compared with the hand figure in CI (`make gate-offset`), and must agree in sign and within 20 percent. The R_B and C_C corner must stay at least 10 times below the 100 MHz carrier at `ff_85`, where R_B is least. With the R_B of the table and the best-case C_C it lies near 1 MHz.

## 5. Run

The figures come from `make test`, which runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, and are read from its `spec/values.csv`. `bench/core_table.tcl` puts them into this document (`make docs`, from `doc/core_characterisation.md.in`) and runs the R_B deck of Section 4 at each corner, and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
