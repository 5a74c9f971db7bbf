# Transient study of the detector

## 1. Design

The detector works at a 100 MHz carrier, which its output node cannot follow, so the curvature of the DC transfer curve does not carry over to the carrier. With both inverter gates driven, the second-order currents of the NMOS and the PMOS nearly cancel at a frozen output. The drawn core therefore splits the carrier path and buffers the output, and three attempts led to its present form.

- The carrier reaches the NMOS gates (`gate`) through C_C. The PMOS gates (`pgate`) are held at `vb` by a second R_B and decoupled to `vss`, so they carry a few percent of the carrier at most.
- The inverter output (`det`) drives a PMOS source follower from `vdd`, in its own n-well tied to its source, so the 20 fF load of `out` no longer sits on the detector node.
- The inverter is one unit of 0.3 um by 2 um (the gain study of Section 5), and the follower sits at the end of the unit row, where the `det` bus ends on its gate.
- The n-well of the detector PMOS is the pin `vnw`. Every bench drives it from a source of its own at the corner's voltage of `sizing/well.csv` (Section 7), and the PMOS tables of `pigtrim extract` are taken at that voltage.

The cell and its DC figures are given in the envdet_core characterisation.

## 2. Bench

The `ktran` bench (`bench/ktran.tcl`) runs under `signoff run` on the extracted `envdet_core` at each of the 11 corners. A B-source gives the carrier v_m (1 + m sin(2 pi 1 MHz t)) sin(2 pi 100 MHz t) with v_m of 5 mV and m of 1, starting at zero phase so that C_C takes no charge at the start. The follower is biased with 20 nA through a diode of the current source's size, and `out` carries 20 fF. The transient runs 6 us at a 50 ps step, of which the last 2 us are measured. Out is fitted by least squares to a constant, a linear trend and the 1 MHz tone with its second and third harmonics. k is the tone's amplitude over v_m squared. Its sign is that of the shift of out's mean from its level without carrier, which is the detector's polarity at low frequency. The tone's own phase is no guide, because where the node pole lies below 1 MHz the tone lags the envelope by about 90 degrees.

The bench checks its own carrier (peak, amplitude, index and phases within 1 percent or 1 degree), and fails when the mean of `gate` lies more than 1 mV from `vb`, when out drifts over the window by more than its tone, or when k is positive. V_B at each corner comes from `bench/ktran_vb.csv`, which `study/ktran_search.tcl` wrote from a search outside CI over V_B in 1 mV steps from 8 mV below V_S to 2 mV above it on the extracted core with the well at `sizing/well.csv`, keeping the V_B of the largest k among runs that pass every check. The table names its command and commit.

`make ktran-check` holds the bench against a second simulation at `tt_27` on the schematic in every CI run: the fitted k must agree with ngspice's own `fourier` of the last period, the gate mean with ngspice's `meas`, and a run at half the carrier must give a quarter of the tone, each within 10 percent and in sign.

## 3. The drawn core

The table below gives the figures of the `ktran` bench on the drawn core at every corner, with the bound that the specification's k_tran rows set there. The rows call for k at the trim code that Pigtrim chooses, and no trim code is chosen yet, so a corner is marked as met when k reaches the bound at the V_B of the search.

| Corner | V_B (mV) | k (1/V) | Bound (1/V) | Met | Tone phase (deg) | Shift of out (mV) | Gate mean (mV) | PMOS gate ratio | Coupling | Drift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 178.3 | -389.6 | 500 | no | 119.1 | -12.0 | 0.080 | 0.014 | 0.948 | 0.00 |
| `tt_m20` | 225.6 | -490.6 | 250 | yes | 127.9 | -18.1 | 0.153 | 0.015 | 0.952 | 0.03 |
| `tt_85` | 129.1 | -294.6 | 250 | yes | 119.7 | -8.1 | 0.053 | 0.014 | 0.945 | 0.00 |
| `ss_m20` | 230.8 | -185.7 | 250 | no | 88.2 | -18.3 | 0.201 | 0.014 | 0.971 | 2.19 |
| `ss_85` | 196.9 | -268.7 | 250 | yes | 125.0 | -9.2 | 0.093 | 0.013 | 0.956 | 0.01 |
| `ff_m20` | 161.4 | -562.4 | 250 | yes | 123.1 | -14.8 | 0.066 | 0.015 | 0.938 | 0.00 |
| `ff_85` | 105.8 | -280.4 | 250 | yes | 138.3 | -6.2 | 0.058 | 0.016 | 0.934 | 0.00 |
| `sf_m20` | 256.8 | -480.4 | 250 | yes | 134.9 | -20.6 | 0.218 | 0.015 | 0.964 | 1.81 |
| `sf_85` | 159.9 | -281.8 | 250 | yes | 120.2 | -8.4 | 0.064 | 0.014 | 0.948 | 0.00 |
| `fs_m20` | 195.8 | -523.0 | 250 | yes | 126.7 | -15.1 | 0.094 | 0.014 | 0.947 | 0.00 |
| `fs_85` | 107.0 | -307.0 | 250 | yes | 124.9 | -7.7 | 0.052 | 0.014 | 0.943 | 0.00 |

## 4. Attempt 1: split carrier path with the follower

The first attempt was the core of commit df1952f: four units of 0.3 um by 2 um, the split carrier path and the follower, with the well at `vdet`. The table below gives its best k from the search of `study/ktran_search.tcl` that wrote `bench/ktran_vb.csv` at that commit, kept as `study/ktran_attempt1.csv`.

| Corner | V_S (mV) | V_B (mV) | k (1/V) | Bound (1/V) | Met |
|---|---|---|---|---|---|
| `tt_27` | 171.87 | 169.9 | -256.8 | 500 | no |
| `tt_m20` | 179.49 | 177.5 | -182.9 | 250 | no |
| `tt_85` | 162.00 | 160.0 | -198.7 | 250 | no |
| `ss_m20` | 182.88 | 179.9 | -25.7 | 250 | no |
| `ss_85` | 168.65 | 166.6 | -171.2 | 250 | no |
| `ff_m20` | 177.93 | 175.9 | -384.6 | 250 | yes |
| `ff_85` | 157.12 | 155.1 | -173.7 | 250 | no |
| `sf_m20` | 210.25 | 208.2 | -181.0 | 250 | no |
| `sf_85` | 193.03 | 192.0 | -176.3 | 250 | no |
| `fs_m20` | 151.10 | 149.1 | -196.9 | 250 | no |
| `fs_85` | 133.28 | 131.3 | -216.0 | 250 | no |

The next table sets it beside the core as first drawn, with its NMOS and PMOS gates tied and its inverter driving the 20 fF of `out` directly. The core of commit 42b5b10 was built and extracted (`make all`, `signoff extract signoff/envdet.toml envdet_core`), its netlist was given the redrawn ports by `study/tied_core.tcl`, and `study/ktran_search.tcl search -netlist build/tied_core.spice -table study/ktran_tied.csv -unsettled keep` ran the same bench over the same V_B range. A corner where no V_B settles within the 4 us keeps its largest k among the runs whose only fault is the drift, marked as not settled, because the 20 fF on the node leave its output too slow there.

| Corner | Tied gates, V_B (mV) | Tied gates, k (1/V) | Tied gates settled | Attempt 1, k (1/V) |
|---|---|---|---|---|
| `tt_27` | 169.9 | -36.8 | yes | -256.8 |
| `tt_m20` | 176.5 | -13.6 | yes | -182.9 |
| `tt_85` | 160.0 | -51.9 | yes | -198.7 |
| `ss_m20` | 179.9 | -0.8 | no | -25.7 |
| `ss_85` | 165.6 | -18.9 | yes | -171.2 |
| `ff_m20` | 175.9 | -96.6 | yes | -384.6 |
| `ff_85` | 155.1 | -67.0 | yes | -173.7 |
| `sf_m20` | 207.2 | -11.3 | yes | -181.0 |
| `sf_85` | 191.0 | -47.9 | yes | -176.3 |
| `fs_m20` | 148.1 | -14.0 | yes | -196.9 |
| `fs_85` | 130.3 | -56.0 | yes | -216.0 |

## 5. Attempt 2: the gain

The second attempt changes the number of units, the channel length, the side of C_C and the wiring on `det`. `study/gain_study.tcl run` builds each variant from a change to the four-unit sizing of attempt 1 (`sizing/attempt1.json`) in its own folder, runs signoff's DRC, LVS and extraction on it, and searches V_B in 1 mV steps from 4 mV below V_S to V_S with the `ktran` bench. Each run appends a block to `study/gain_study.csv`, which names its command, its well table and its commit. The variants were drawn with the follower at the end of the unit row, which cut the wiring on `det` of four units from 3.76 fF to 2.98 fF. The table holds two runs of the same seven variants: the first with the wells of `sizing/well.csv` that the search of Section 7 chose for the one-unit core, and the second with every well at `vdet`. The runs are told apart by their commits. The current at `ff_85` is the detector's own, against its share of 450 nA, and the last column is the least ratio of |k| to its bound over the corners.

| Variant | Commit | Units | L (um) | C_C side (um) | Area (um2) | Wiring on det (fF) | Current at ff_85 (nA) | Worst k over bound |
|---|---|---|---|---|---|---|---|---|
| base | b0dcd2679328-dirty | 4 | 2 | 11.5 | 382.97 | 2.978 | 151.2 | 0.559 |
| u2 | b0dcd2679328-dirty | 2 | 2 | 11.5 | 314.20 | 1.506 | 75.69 | 0.687 |
| u1 | b0dcd2679328-dirty | 1 | 2 | 11.5 | 341.63 | 0.758 | 37.91 | 0.743 |
| l4 | b0dcd2679328-dirty | 4 | 4 | 11.5 | 484.57 | 3.632 | 89 | 0.407 |
| u1_l4 | b0dcd2679328-dirty | 1 | 4 | 11.5 | 316.17 | 0.748 | 22.36 | 0.530 |
| u1_l1 | b0dcd2679328-dirty | 1 | 1 | 11.5 | 354.27 | 0.777 | 57.27 | 0.760 |
| u1_cc20 | b0dcd2679328-dirty | 1 | 2 | 20 | 750.48 | 0.731 | 37.91 | 0.779 |
| base | 4539d1e7f075 | 4 | 2 | 11.5 | 382.97 | 2.978 | 392.3 | 0.118 |
| u2 | 4539d1e7f075 | 2 | 2 | 11.5 | 314.20 | 1.506 | 196.2 | 0.121 |
| u1 | 4539d1e7f075 | 1 | 2 | 11.5 | 341.63 | 0.758 | 98.16 | 0.123 |
| l4 | 4539d1e7f075 | 4 | 4 | 11.5 | 484.57 | 3.632 | 220.8 | 0.075 |
| u1_l4 | 4539d1e7f075 | 1 | 4 | 11.5 | 316.17 | 0.748 | 55.29 | 0.093 |
| u1_l1 | 4539d1e7f075 | 1 | 1 | 11.5 | 354.27 | 0.777 | 157.7 | 0.129 |
| u1_cc20 | 4539d1e7f075 | 1 | 2 | 20 | 750.48 | 0.731 | 98.16 | 0.130 |

The next tables give each variant's k at every corner, one for each run. The first run was made from a working tree that differed from its commit only in the fix of the gain study's current deck, its test and the documents, so its commit carries the mark `-dirty`.

The run at commit b0dcd2679328-dirty, with the well from 0 mV to 1200 mV as set for each corner:

| Corner | Bound (1/V) | base | u2 | u1 | l4 | u1_l4 | u1_l1 | u1_cc20 |
|---|---|---|---|---|---|---|---|---|
| `tt_27` | 500 | -279.6 | -343.7 | -389.6 | -203.4 | -323.6 | -379.9 | -404.6 |
| `tt_m20` | 250 | -325.4 | -418.7 | -490.6 | -260.6 | -433.3 | -471.8 | -521.4 |
| `tt_85` | 250 | -220.5 | -263.2 | -294.6 | -160.7 | -261.2 | -278.3 | -304.2 |
| `ss_m20` | 250 | -168.5 | -179.9 | -185.7 | -102.7 | -132.6 | -209.6 | -194.7 |
| `ss_85` | 250 | -193.5 | -236.9 | -268.7 | -154.9 | -236.3 | -254.8 | -284.0 |
| `ff_m20` | 250 | -413.4 | -501.1 | -562.4 | -293.1 | -475.2 | -538.7 | -572.1 |
| `ff_85` | 250 | -222.9 | -262.1 | -280.4 | -186.7 | -305.3 | -247.2 | -284.6 |
| `sf_m20` | 250 | -314.3 | -407.2 | -480.4 | -259.8 | -430.7 | -467.2 | -514.9 |
| `sf_85` | 250 | -205.7 | -249.9 | -281.8 | -154.4 | -248.2 | -267.9 | -294.0 |
| `fs_m20` | 250 | -368.4 | -459.0 | -523.0 | -281.0 | -460.2 | -504.3 | -539.2 |
| `fs_85` | 250 | -235.1 | -277.2 | -307.0 | -174.5 | -282.0 | -279.5 | -314.7 |

The run at commit 4539d1e7f075, with the well at 500 mV at every corner:

| Corner | Bound (1/V) | base | u2 | u1 | l4 | u1_l4 | u1_l1 | u1_cc20 |
|---|---|---|---|---|---|---|---|---|
| `tt_27` | 500 | -275.7 | -334.5 | -376.3 | -191.0 | -297.2 | -380.1 | -390.7 |
| `tt_m20` | 250 | -206.3 | -230.9 | -244.3 | -129.4 | -174.8 | -277.2 | -254.8 |
| `tt_85` | 250 | -202.2 | -244.3 | -269.9 | -169.1 | -275.0 | -241.9 | -276.5 |
| `ss_m20` | 250 | -29.4 | -30.4 | -30.7 | -18.8 | -23.2 | -32.3 | -32.4 |
| `ss_85` | 250 | -185.5 | -219.1 | -242.2 | -126.3 | -181.5 | -257.8 | -255.5 |
| `ff_m20` | 250 | -395.2 | -481.8 | -537.5 | -306.9 | -511.6 | -499.9 | -541.2 |
| `ff_85` | 250 | -179.9 | -204.5 | -212.1 | -157.3 | -236.8 | -212.4 | -211.7 |
| `sf_m20` | 250 | -202.9 | -228.4 | -242.6 | -130.7 | -174.6 | -270.8 | -257.8 |
| `sf_85` | 250 | -183.4 | -225.6 | -254.0 | -158.5 | -257.7 | -230.5 | -265.0 |
| `fs_m20` | 250 | -222.5 | -245.8 | -258.1 | -135.6 | -184.4 | -300.3 | -265.6 |
| `fs_85` | 250 | -217.2 | -257.3 | -280.2 | -181.1 | -293.3 | -249.5 | -284.5 |

With the wells of the drawn core, one unit gives a larger k than two or four at every corner, at a quarter of the current of four (37.91 nA against 151.2 nA at `ff_85`), because the capacitance of `det` falls with the unit count while the gain of the node stays. At `ss_m20` the gain is small (185.7 against 168.5 1/V), because there k follows the current density, which the unit count leaves unchanged. A channel of 4 um gains at `ff_85` (305.3 against 280.4 1/V) and loses at `tt_27` and at every cold corner, where its lower current density counts. A channel of 1 um lifts `ss_m20` to 209.6 1/V but drops `ff_85` to 247.2 1/V, below its bound. A C_C of 20 um by 20 um raises k by 2 to 7 percent at every corner through the coupling ratio, but it reaches neither unmet bound (404.6 1/V at `tt_27`, 194.7 1/V at `ss_m20`), it more than doubles the area of the core (750.48 against 341.63 um2), and it triples the capacitance that `rfin` must drive. The drawn core is therefore the one-unit variant with a C_C of 11.5 um by 11.5 um (`u1`).

With every well at `vdet`, the one-unit variants of 1 um and 2 um lead again at `tt_27`, between 376.3 and 390.7 1/V. No variant reaches 250 1/V at `ff_85` (at most 236.8 1/V, one unit of 4 um) or more than 32.4 1/V at `ss_m20`, so the gain alone leaves both corners far from their bounds. The wells of Section 7 add more than any geometry, from 30.7 to 185.7 1/V at `ss_m20` and from 212.1 to 280.4 1/V at `ff_85` for the one-unit core. Every variant draws less than its share of 450 nA at `ff_85` in both runs, at most 392.3 nA (four units, well at `vdet`). In both runs the best V_B of `u1_l1` at `ss_m20` lay on the edge of the searched range, so its k there may be somewhat larger than the table gives.

## 6. Attempt 3: the n-well bias

The third attempt drives the well of the four-unit core of attempt 1 (commit 91b095e) from a bench source. `study/well_search.tcl search` steps the well in 100 mV steps from `vdet` down to `vss` at every corner, and from `vdet` up to `vdd` at `tt_85`, `ff_85`, `sf_85` and `fs_85`, and runs the `ktran` bench at V_B from 4 mV to 1 mV below each V_S. It records the detector current and the current into `vnw` at that V_B (`study/well_scan_base.csv` and `study/well_scan_base_reverse.csv`). The table below gives, at each corner, the well of the largest k among those whose junction carries less than 1 nA and whose detector draws no more than 450 nA.

| Corner | k, well at vdet (1/V) | Current, well at vdet (nA) | Well (mV) | Forward (mV) | k (1/V) | Bound (1/V) | Current (nA) | Well current (nA) |
|---|---|---|---|---|---|---|---|---|
| `tt_27` | -256.8 | 45.2 | 400 | 100 | -263.5 | 500 | 58.05 | 4.5e-05 |
| `tt_m20` | -182.9 | 12.93 | 0 | 500 | -309.2 | 250 | 68.17 | -0.00039 |
| `tt_85` | -195.0 | 135.4 | 800 | -300 | -209.8 | 250 | 78.63 | 0.0053 |
| `ss_m20` | -25.7 | 1.444 | 0 | 500 | -148.9 | 250 | 9.62 | -0.00038 |
| `ss_85` | -171.2 | 37.55 | 300 | 200 | -184.3 | 250 | 60.22 | -0.011 |
| `ff_m20` | -379.4 | 95.06 | 500 | 0 | -379.4 | 250 | 95.06 | 0.00012 |
| `ff_85` | -170.4 | 392.4 | 1200 | -700 | -215.8 | 250 | 151.2 | 0.011 |
| `sf_m20` | -181.0 | 13.2 | 100 | 400 | -302.6 | 250 | 48.92 | -2.1e-05 |
| `sf_85` | -176.2 | 136.4 | 900 | -400 | -194.9 | 250 | 67.31 | 0.0064 |
| `fs_m20` | -196.9 | 13.32 | 0 | 500 | -350.4 | 250 | 70.13 | -0.00039 |
| `fs_85` | -209.8 | 136.3 | 800 | -300 | -224.2 | 250 | 80.42 | 0.0049 |

Forward bias lifts the cold corners several times over, because there k follows the current. At `tt_27` it gains almost nothing, and at the hot corners other than `ss_85` it loses, because there the gain of the node sets k and the higher current lowers its output resistance. Reverse bias at the hot corners lowers the current and raises k.

## 7. The drawn core's wells and the loop targets

The drawn core of Section 3 was searched in the same way, with the reverse-biased well at the five hot corners and at `ff_m20` (`study/well_scan.csv`, made by `tclsh study/well_search.tcl search -netlist build/gain/u1/extracted/envdet_core.spice -reverse tt_85,ss_85,ff_85,sf_85,fs_85,ff_m20 -first -4 -last -1 -scan study/well_scan.csv -table none` on the one-unit core, whose netlist is the one that `signoff extract` writes for the drawn layout). `tclsh study/well_search.tcl choose` wrote `sizing/well.csv` from it. The table below gives the scan's figures at the wells of `sizing/well.csv`, beside the same core with its well at `vdet`.

| Corner | k, well at vdet (1/V) | Current, well at vdet (nA) | Well (mV) | Forward (mV) | k (1/V) | Bound (1/V) | Current (nA) | Well current (nA) |
|---|---|---|---|---|---|---|---|---|
| `tt_27` | -376.3 | 11.31 | 400 | 100 | -389.6 | 500 | 14.52 | -1.7e-06 |
| `tt_m20` | -244.3 | 3.238 | 0 | 500 | -490.6 | 250 | 17.04 | -9.8e-05 |
| `tt_85` | -269.9 | 33.86 | 900 | -400 | -294.6 | 250 | 16.51 | 0.0016 |
| `ss_m20` | -30.7 | 0.3621 | 0 | 500 | -185.7 | 250 | 2.453 | -0.0001 |
| `ss_85` | -242.2 | 9.39 | 200 | 300 | -268.7 | 250 | 19.07 | -0.015 |
| `ff_m20` | -537.5 | 23.79 | 700 | -200 | -562.4 | 250 | 14.71 | -2.8e-08 |
| `ff_85` | -212.1 | 98.16 | 1200 | -700 | -280.4 | 250 | 37.91 | 0.0026 |
| `sf_m20` | -242.6 | 3.301 | 0 | 500 | -480.4 | 250 | 17.68 | -0.0001 |
| `sf_85` | -254.0 | 34.1 | 900 | -400 | -281.8 | 250 | 16.83 | 0.0016 |
| `fs_m20` | -258.1 | 3.345 | 0 | 500 | -523.0 | 250 | 17.54 | -9.8e-05 |
| `fs_85` | -280.2 | 34.12 | 800 | -300 | -307.0 | 250 | 20.16 | 0.0012 |

The well currents agree with the `core` bench, a separate deck run at V_S under `signoff run` (`make test`), which gives -9.33e-05 nA, 1.75e-03 nA and 2.87e-03 nA at `ss_m20`, `tt_85` and `ff_85` against the scan's -1.01e-04 nA, 1.58e-03 nA and 2.64e-03 nA 2 mV lower in V_B, and the detector current at `tt_27` agrees with the small-signal run of `make carrier-model` (Section 8) within 0.03 percent. Every junction stays below 0.02 nA, so the well is never forward biased into conduction, and it never goes below `vss`.

The bias cell's loop must hold these wells. Where the best well lies inside the range, the detector current there is its target, and the table below gives the least and the greatest of those currents as the loop's floor and ceiling, with the range of the wells. Where the best well sits on `vss` or `vdd`, the loop is at its limit.

| Quantity | Value | Corners |
|---|---|---|
| Current floor (nA) | 14.52 | `tt_27` |
| Current ceiling (nA) | 20.16 | `fs_85` |
| Well range (mV) | 0 to 1200 | every corner |
| Best well on vss or vdd | 5 of 11 | `tt_m20`, `ss_m20`, `ff_85`, `sf_m20`, `fs_m20` |

## 8. Pigtrim's carrier-frequency k

With the carrier on the NMOS gates only, the NMOS current at a frozen output gains the second-order term I_n (a v)^2 / (4 (n_n U_T)^2) for a carrier of amplitude v at the gates. For a fully modulated carrier its 1 MHz part is I_n (a v_m)^2 / (2 (n_n U_T)^2), which reaches `out` through the impedance of the detector node and the follower, so k = -a^2 I_n |Z| g_f / (2 (n_n U_T)^2). Pigtrim takes I_n, n_n and the node conductance -I g'(V_OUT) from its shift form, and only the node capacitance, the coupling ratio a of C_C at 100 MHz and the follower gain g_f at 1 MHz from a small-signal run of the extracted core at the same V_B and well (`pigtrim solve -netlist -vb`, `make carrier-model`). The table below sets it beside the bench on the drawn core.

| Corner | V_B (mV) | I (nA) | G (nS) | C (fF) | Coupling | Follower gain | k Pigtrim (1/V) | k bench (1/V) | Pigtrim / bench |
|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 178.3 | 14.5 | 10.3 | 1.36 | 0.948 | 0.968 | -381.4 | -389.6 | 0.98 |
| `ss_m20` | 230.8 | 2.45 | 3.16 | 1.33 | 0.971 | 0.976 | -176.7 | -185.7 | 0.95 |
| `ff_85` | 105.8 | 38 | 23.3 | 1.4 | 0.934 | 0.956 | -267.7 | -280.4 | 0.95 |

## 9. Findings

At the V_B of the search (1 mV steps, `vb` from an ideal source, `vdet` at 0.5 V), the drawn core meets the k_tran_corners bound at 10 of the 11 corners and misses it at `ss_m20`, and it misses the k_tran_typical bound at `tt_27`. No trim code is chosen yet. Both rows stand in `signoff/pending` with these figures.

Two regimes meet. Where the pole of `det` lies near or above the 1 MHz tone (`tt_27`, the hot corners and `ff_m20`), k is set by the gain of the node. More current lowers the output resistance in step, so forward bias of the well gains little at `tt_27` (finding R8 of the design review) and loses at the hot corners other than `ss_85`, where reverse bias gains instead by lowering the current. Where the pole lies far below the tone (the other cold corners), k follows the detector current over the node capacitance. Forward bias lifts `tt_m20`, `sf_m20` and `fs_m20` about twofold, and `ss_m20` sixfold, but the well at `vss` gives only 2.45 nA there, which falls short of the bound.

No lever lifts `ss_m20` to its bound. The well cannot go below `vss`, and the unit count leaves the current density unchanged, because each unit brings its own capacitance. A channel of 1 um raises the density and k there to 209.6 1/V, but it drops `ff_85` below its bound (Section 5). At `tt_27` the gain of the node is capped by the output resistance of the unit. The one-unit schematic gave 488 1/V at `tt_27` with the well at `vdet` and V_B at 170.0 mV (a run of the `main-tt27` case of `tests/ktran.test`, which holds it between 440 and 540 1/V), against 376.3 1/V for the extracted core at its best V_B, so the wiring and the junctions of the drawn `det` take about a quarter of k there.

The best wells sit inside the range at six corners, where the detector current lies between the floor and the ceiling of Section 7, within a factor of 1.4. A loop that holds the detector current in that band, through a replica of the unit, would therefore place the well near its best at every corner, and the well voltage itself need not be known per corner. Where the loop reaches `vss` or `vdd` it stops, and k there is what the table of Section 7 gives.

Pigtrim's model, with only the capacitance, the coupling and the follower gain taken from the small-signal run, follows the bench at the three corners of Section 8, so the second-order current at a frozen output explains the transient k of the drawn core.

## 10. Run

The figures of Sections 3 and 8 come from `make test`. It runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, which writes each corner's `ktran` log, and `make carrier-model`, which writes `build/carrier/carrier.csv`. The figures of Sections 4 to 7 come from the committed tables of the searches run outside CI, each named with its command and commit. The searches and their tables were kept in `bench/` until they moved to `study/`, so the command that a table's first line records names the old folder. `study/transient_table.tcl` turns them into this document (`make docs`, from `doc/transient_study.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
