# Transient study of the detector

## 1. Design

The detector works at a 100 MHz carrier, which its output node cannot follow, so the curvature of the DC transfer curve does not carry over to the carrier. With both inverter gates driven, the second-order currents of the NMOS and the PMOS nearly cancel at a frozen output. The first attempt of the study therefore splits the carrier path and buffers the output.

- The carrier reaches the NMOS gates (`gate`) through C_C. The PMOS gates (`pgate`) are held at `vb` by a second R_B and decoupled to `vss`, so they carry a few percent of the carrier at most.
- The inverter output (`det`) drives a PMOS source follower from `vdd`, in its own n-well tied to its source, so the 20 fF load of `out` no longer sits on the detector node.
- The n-well of the detector PMOS is the pin `vnw`, tied to `vdet` in this attempt.

The cell and its DC figures are given in the envdet_core characterisation.

## 2. Bench

The `ktran` bench (`bench/ktran.tcl`) runs under `signoff run` on the extracted `envdet_core` at each of the 11 corners. A B-source gives the carrier v_m (1 + m sin(2 pi 1 MHz t)) sin(2 pi 100 MHz t) with v_m of 5 mV and m of 1, starting at zero phase so that C_C takes no charge at the start. The follower is biased with 20 nA through a diode of the current source's size, and `out` carries 20 fF. The transient runs 6 us at a 50 ps step, of which the last 2 us are measured. Out is fitted by least squares to a constant, a linear trend and the 1 MHz tone with its second and third harmonics. k is the tone's amplitude over v_m squared. Its sign is that of the shift of out's mean from its level without carrier, which is the detector's polarity at low frequency. The tone's own phase is no guide, because where the node pole lies below 1 MHz the tone lags the envelope by about 90 degrees.

The bench checks its own carrier (peak, amplitude, index and phases within 1 percent or 1 degree), and fails when the mean of `gate` lies more than 1 mV from `vb`, when out drifts over the window by more than its tone, or when k is positive. V_B at each corner comes from `bench/ktran_vb.csv`, which `bench/ktran_search.tcl` wrote from a search outside CI over V_B in 1 mV steps from 8 mV below V_S to 2 mV above it on the extracted core, keeping the V_B of the largest k among runs that pass every check. The table names its command and commit.

`make ktran-check` holds the bench against a second simulation at `tt_27` on the schematic in every CI run: the fitted k must agree with ngspice's own `fourier` of the last period, the gate mean with ngspice's `meas`, and a run at half the carrier must give a quarter of the tone, each within 10 percent and in sign.

The bench takes about 20 s for each corner on one core under `signoff run` on the extracted core, of which about 1.5 s is the fit in Tcl (the run of `make signoff` pinned to two cores).

## 3. Attempt 1: split carrier path with the follower

The table below gives the figures of the `ktran` bench at every corner, with the bound that the specification's k_tran rows set there.

| Corner | V_B (mV) | k (1/V) | Bound (1/V) | Met | Tone phase (deg) | Shift of out (mV) | Gate mean (mV) | PMOS gate ratio | Coupling | Drift (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 169.9 | -256.8 | 500 | no | 112.4 | -12.1 | 0.077 | 0.024 | 0.917 | 0.00 |
| `tt_m20` | 177.5 | -182.9 | 250 | no | 90.7 | -19.4 | 0.096 | 0.023 | 0.923 | 0.14 |
| `tt_85` | 160.0 | -198.7 | 250 | no | 128.5 | -7.0 | 0.071 | 0.026 | 0.906 | 0.00 |
| `ss_m20` | 179.9 | -25.7 | 250 | no | 81.4 | -5.9 | 0.166 | 0.022 | 0.938 | 0.50 |
| `ss_85` | 166.6 | -171.2 | 250 | no | 109.0 | -9.5 | 0.077 | 0.022 | 0.927 | 0.02 |
| `ff_m20` | 175.9 | -384.6 | 250 | yes | 127.2 | -12.4 | 0.076 | 0.028 | 0.897 | 0.00 |
| `ff_85` | 155.1 | -173.7 | 250 | no | 140.0 | -4.8 | 0.066 | 0.035 | 0.879 | 0.00 |
| `sf_m20` | 208.2 | -181.0 | 250 | no | 98.5 | -17.9 | 0.161 | 0.023 | 0.930 | 0.65 |
| `sf_85` | 192.0 | -176.3 | 250 | no | 132.0 | -7.4 | 0.082 | 0.026 | 0.909 | 0.01 |
| `fs_m20` | 149.1 | -196.9 | 250 | no | 89.0 | -18.8 | 0.069 | 0.023 | 0.919 | 0.06 |
| `fs_85` | 131.3 | -216.0 | 250 | no | 128.3 | -6.7 | 0.064 | 0.026 | 0.904 | 0.00 |

## 4. Tied gates as drawn

The table below gives the best k of the core as first drawn, with its NMOS and PMOS gates tied and its inverter driving the 20 fF of `out` directly, beside the first attempt. The figures come from a search run outside CI: the core of commit 42b5b10 was built and extracted there (`make all`, `signoff extract signoff/envdet.toml envdet_core`), its netlist was given the redrawn ports by `bench/tied_core.tcl`, and `bench/ktran_search.tcl search -netlist build/tied_core.spice -table bench/ktran_tied.csv -unsettled keep` ran the same bench over the same V_B range. A corner where no V_B settles within the 4 us keeps its largest k among the runs whose only fault is the drift, marked as not settled, because the 20 fF on the node leave its output too slow there. The table names its command and commit.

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

## 5. Pigtrim's carrier-frequency k

With the carrier on the NMOS gates only, the NMOS current at a frozen output gains the second-order term I_n (a v)^2 / (4 (n_n U_T)^2) for a carrier of amplitude v at the gates. For a fully modulated carrier its 1 MHz part is I_n (a v_m)^2 / (2 (n_n U_T)^2), which reaches `out` through the impedance of the detector node and the follower, so k = -a^2 I_n |Z| g_f / (2 (n_n U_T)^2). Pigtrim takes I_n, n_n and the node conductance -I g'(V_OUT) from its shift form, and only the node capacitance, the coupling ratio a of C_C at 100 MHz and the follower gain g_f at 1 MHz from a small-signal run of the extracted core at the same V_B (`pigtrim solve -netlist -vb`, `make carrier-model`). The table below sets it beside the bench.

| Corner | V_B (mV) | I (nA) | G (nS) | C (fF) | Coupling | Follower gain | k Pigtrim (1/V) | k bench (1/V) | Pigtrim / bench |
|---|---|---|---|---|---|---|---|---|---|
| `tt_27` | 169.9 | 45.2 | 31.7 | 7.28 | 0.917 | 0.969 | -281.3 | -256.8 | 1.10 |
| `ss_m20` | 179.9 | 1.44 | 4.85 | 5.79 | 0.938 | 0.977 | -24.6 | -25.7 | 0.96 |
| `ff_85` | 155.1 | 395 | 222 | 12.9 | 0.879 | 0.957 | -163.3 | -173.7 | 0.94 |

## 6. Findings

The split carrier path and the follower make the transient k negative at every corner, as the block's polarity requires, and raise it several times over the tied gates as drawn, but the k_tran rows are unmet at most corners. Two regimes meet. Where the node pole lies nearest the tone (the hot and the fast corners, whose tone lags the envelope least), k is set by the gain of the detector node, and the follower keeps the 20 fF load off it. Where the pole lies far below the tone (`ss_m20`), k follows the detector current over the node capacitance, and the current there is about a nanoampere. The wiring of `det` adds to the node capacitance wherever the pole lies below the tone. `make ktran-check` prints the bench's k on the schematic at `tt_27` in every CI run, and the extracted figure of Section 3 stands beside it.

Pigtrim's model, with only the capacitance, the coupling and the follower taken from the small-signal run, follows the bench at the three corners, so the second-order current at a frozen output explains the transient k. The second attempt raises the gain (channel length and the coupling ratio of C_C, and less capacitance on `det`), and the third forward biases the n-well where the pole lies below the tone. The k_tran rows stay binding and stand in `signoff/pending` with their figures until then.

## 7. Run

The figures of Sections 3 and 5 come from `make test`. It runs `signoff run signoff/envdet.toml` on the layout and netlists that it has just built, which writes each corner's `ktran` log, and `make carrier-model`, which writes `build/carrier/carrier.csv`. `bench/transient_table.tcl` turns both, with `bench/ktran_tied.csv`, into this document (`make docs`, from `doc/transient_study.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
