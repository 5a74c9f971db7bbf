# Subthreshold parameters of the detector devices

## 1. Method

`pigtrim extract` fits the subthreshold model of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section III-A, equations 6 to 8) to single-device DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice, through `cornerMOSlv.lib` at the process and temperature of each corner. The devices have the unit finger width of `envdet_core` (0.3 um), and every channel length of the sizing grid (0.5 um, 1 um, 2 um and 4 um) is fitted. The PMOS is handled in magnitudes, and V_BS is 0 V for both devices, as in the detector. The fit runs in a fixed order, because I_o and V_t0 cannot be separated from subthreshold data alone.

1. V_t0 is the linear extrapolation at maximum transconductance of a sweep at V_DS of 50 mV, less half of V_DS.
2. n is the inverse slope of ln I_D against V_GS, fitted by least squares within 30 mV either side of the device's own operating point at V_DS of V_DD/2 (V_S for the NMOS, V_DD minus V_S for the PMOS).
3. lambda_DS is the shift of V_GS at the operating-point current between V_DS of 0.1 V and 0.4 V, divided by 0.3 V, after the (1 - exp(-V_DS/V_T)) factor of equation 6 is taken out.
4. I_o follows from equation 6 at the operating point.

V_S comes from a first pass whose window starts 100 mV below V_t0. The second pass fits about each device's operating point at that V_S, and its own V_S must lie inside the window. A table whose RMS error in ln I_D exceeds 0.05 inside its window, or whose operating point leaves the window, is refused, and the run then writes no table.

## 2. Tables at the detector's channel length

Each table below gives the fitted parameters at the channel length of `envdet_core` in the layout of Table I of the paper, with the fit window and the RMS error in ln I_D. The run is `make` (`tclsh pigtrim/pigtrim.tcl extract`) at the 11 corners of the specification. V_S of the table is the input at which the two currents of equation 6 balance with V_OUT equal to V_IN.

### tt_27 (mos_tt, 27 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.326 | 0.121 | 258.0 | 0.0210 | 0.3/2 | 142.6 to 202.6 | 0.0147 |
| PMOS | 1.473 | 0.02256 | 356.7 | 0.0017 | 0.3/2 | 297.4 to 357.4 | 0.0218 |

V_S predicted from the table: 171.78 mV.

### tt_m20 (mos_tt, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.241 | 0.1914 | 294.7 | 0.0181 | 0.3/2 | 147.9 to 207.9 | 0.0082 |
| PMOS | 1.304 | 0.0247 | 380.3 | 0.0008 | 0.3/2 | 292.1 to 352.1 | 0.0196 |

V_S predicted from the table: 179.44 mV.

### tt_85 (mos_tt, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.535 | 0.08364 | 210.0 | 0.0257 | 0.3/2 | 136.8 to 196.8 | 0.0158 |
| PMOS | 1.772 | 0.02321 | 320.7 | 0.0062 | 0.3/2 | 303.2 to 363.2 | 0.0163 |

V_S predicted from the table: 162.11 mV.

### ss_m20 (mos_ss, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.202 | 0.2167 | 355.4 | 0.0182 | 0.3/2 | 148.5 to 208.5 | 0.0006 |
| PMOS | 1.203 | 0.03289 | 437.2 | 0.0000 | 0.3/2 | 291.5 to 351.5 | 0.0034 |

V_S predicted from the table: 182.82 mV.

### ss_85 (mos_ss, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.300 | 0.1052 | 271.0 | 0.0242 | 0.3/2 | 138.1 to 198.1 | 0.0090 |
| PMOS | 1.428 | 0.02569 | 377.9 | 0.0011 | 0.3/2 | 301.9 to 361.9 | 0.0139 |

V_S predicted from the table: 168.56 mV.

### ff_m20 (mos_ff, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.480 | 0.1213 | 235.0 | 0.0195 | 0.3/2 | 152.3 to 212.3 | 0.0301 |
| PMOS | 1.708 | 0.01909 | 316.3 | 0.0036 | 0.3/2 | 287.7 to 347.7 | 0.0337 |

V_S predicted from the table: 177.89 mV.

### ff_85 (mos_ff, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.994 | 0.07971 | 150.4 | 0.0332 | 0.3/2 | 140.3 to 200.3 | 0.0148 |
| PMOS | 2.323 | 0.02654 | 256.1 | 0.0221 | 0.3/2 | 299.7 to 359.7 | 0.0128 |

V_S predicted from the table: 158.05 mV.

### sf_m20 (mos_sf, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.239 | 0.1893 | 325.1 | 0.0185 | 0.3/2 | 178.7 to 238.7 | 0.0085 |
| PMOS | 1.306 | 0.02417 | 348.3 | 0.0008 | 0.3/2 | 261.3 to 321.3 | 0.0195 |

V_S predicted from the table: 210.23 mV.

### sf_85 (mos_sf, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.539 | 0.08237 | 240.5 | 0.0263 | 0.3/2 | 168.0 to 228.0 | 0.0159 |
| PMOS | 1.776 | 0.0232 | 288.4 | 0.0062 | 0.3/2 | 272.0 to 332.0 | 0.0162 |

V_S predicted from the table: 193.08 mV.

### fs_m20 (mos_fs, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.243 | 0.1892 | 264.9 | 0.0176 | 0.3/2 | 119.6 to 179.6 | 0.0084 |
| PMOS | 1.304 | 0.02531 | 408.7 | 0.0008 | 0.3/2 | 320.4 to 380.4 | 0.0201 |

V_S predicted from the table: 151.02 mV.

### fs_85 (mos_fs, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.539 | 0.08398 | 180.2 | 0.0252 | 0.3/2 | 108.2 to 168.2 | 0.0158 |
| PMOS | 1.780 | 0.02326 | 349.2 | 0.0064 | 0.3/2 | 331.8 to 391.8 | 0.0163 |

V_S predicted from the table: 133.48 mV.

## 3. Second simulation

`make param-check` (`bench/param_check.tcl`) compares each fitted table with a fresh ngspice operating point of the same device at `tt_27` and `ff_85`, and prints the ratio of the model's current to ngspice's. The point has V_GS at the device's operating point and V_DS of 0.45 V, away from the 0.25 V of the slope fit, so that the sense of lambda_DS matters. The model must lie within 10 percent of ngspice. The `tt_27` PMOS has a lambda_DS so small that a swapped sense moves its current by less than the tolerance, so that point does not catch it (the listed miss `swapped-pmos-tt27`).

## 4. Run

The tables come from `make params` (`tclsh pigtrim/pigtrim.tcl extract`), which `make test` runs first. `pigtrim tables` puts them into this document (`make docs`, from `doc/parameters.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
