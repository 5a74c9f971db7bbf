# Subthreshold parameters of the detector devices

## 1. Method

`pigtrim extract` fits the subthreshold model of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section III-A, equations 6 to 8) to single-device DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice, through `cornerMOSlv.lib` at the process and temperature of each corner. The devices have the unit finger width of `envdet_core` (0.3 um), and every channel length of the sizing grid (0.5 um, 1 um, 2 um and 4 um) is fitted. The PMOS is handled in magnitudes, and V_BS is 0 V for both devices, as in the detector. The fit runs in a fixed order, because I_o and V_t0 cannot be separated from subthreshold data alone.

1. V_t0 is the linear extrapolation at maximum transconductance of a sweep at V_DS of 50 mV, less half of V_DS.
2. n is the inverse slope of ln I_D against V_GS, fitted by least squares within 30 mV either side of the device's own operating point at V_DS of V_DD/2 (V_S for the NMOS, V_DD minus V_S for the PMOS).
3. lambda_DS is the shift of V_GS at the operating-point current between V_DS of 0.1 V and 0.4 V, divided by 0.3 V, after the (1 - exp(-V_DS/V_T)) factor of equation 6 is taken out.
4. I_o follows from equation 6 at the operating point.

V_S comes from a first pass whose window starts 100 mV below V_t0. The second pass fits about each device's operating point at that V_S, and its own V_S must lie inside the window. A table whose RMS error in ln I_D exceeds 0.05 inside its window, or whose operating point leaves the window, is refused, and the run then writes no table.

The output conductance of the kit's devices varies with V_DS, most of all below 0.15 V, so no constant lambda_DS carries the inverter's gain away from V_S. After the fit, a second batch of ngspice runs therefore records the shift of V_GS against V_DS for every device, channel length and corner. The operating current I_op is the current of the slope sweep (V_DS of V_DD/2) at the operating point as Table I prints it. At each knot of V_DS, from 20 mV to V_DD in steps of 10 mV, V_GS is swept from 50 mV below to 300 mV above the operating point in steps of 0.5 mV, and ngspice's own `meas` gives the V_GS at which ln |I_D| crosses ln I_op. The crossing is taken on the logarithm, so that its linear interpolation stays within about a microvolt. The shift at each knot is

s(V_DS) = lambda_DS V_ref + V_GS(V_ref) - V_GS(V_DS) + n U_T (ln(1 - exp(-V_ref/U_T)) - ln(1 - exp(-V_DS/U_T)))

with V_ref = V_DD/2, and n and lambda_DS of Table I for the same device and length. The model I_D = I_o exp((V_GS - V_t0 + s(V_DS))/(n U_T)) (1 - exp(-V_DS/U_T)) then equals equation 6 at V_ref and meets the device at I_op at every knot. V_DD/2 must be a knot. A knot at which the sweep never reaches I_op stops the run, and no table is written.

The shift table of each corner is written as `CORNER.shift.csv` beside Table I's `CORNER.csv`, with one row for each device (NMOS first), channel length (in the order of the grid) and knot, and the following columns.

| Column | Unit | Contents |
|---|---|---|
| device | | `nmos` or `pmos` |
| w_um | um | unit finger width, as in Table I |
| l_um | um | channel length |
| vds_mv | mV | knot of V_DS, a whole number |
| vgs_mv | mV | V_GS at I_op |
| shift_mv | mV | s(V_DS) |

Every device and length of Table I must have the same ascending knots, each once.

## 2. Tables at the detector's channel length

Each table below gives the fitted parameters at the channel length of `envdet_core` in the layout of Table I of the paper, with the fit window and the RMS error in ln I_D. The run is `make` (`tclsh pigtrim/pigtrim.tcl extract`) at the 11 corners of the specification. V_S of the table is the input at which the two currents of equation 6 balance with V_OUT equal to V_IN.

The shift table of each corner follows at seven of its knots. The local lambda_DS is the slope of the shift over the two neighbouring knots (over the one neighbouring knot at 20 mV and at V_DD), which is the constant lambda_DS that the device would need at that V_DS.

### tt_27 (mos_tt, 27 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.326 | 0.121 | 258.0 | 0.0210 | 0.3/2 | 142.6 to 202.6 | 0.0147 |
| PMOS | 1.473 | 0.02256 | 356.7 | 0.0017 | 0.3/2 | 297.4 to 357.4 | 0.0218 |

V_S predicted from the table: 171.78 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 202.00 | -3.752 | 0.2306 | 363.63 | -11.394 | 0.5818 |
| 50 | 181.98 | 0.397 | 0.0604 | 336.21 | -1.604 | 0.1084 |
| 100 | 175.70 | 2.048 | 0.0191 | 329.31 | 0.142 | 0.0049 |
| 150 | 174.15 | 2.972 | 0.0210 | 328.55 | 0.213 | 0.0015 |
| 250 | 171.78 | 5.242 | 0.0225 | 328.22 | 0.430 | 0.0021 |
| 350 | 169.66 | 7.364 | 0.0199 | 328.04 | 0.605 | 0.0015 |
| 500 | 166.93 | 10.092 | 0.0167 | 327.86 | 0.787 | 0.0010 |

### tt_m20 (mos_tt, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.241 | 0.1914 | 294.7 | 0.0181 | 0.3/2 | 147.9 to 207.9 | 0.0082 |
| PMOS | 1.304 | 0.0247 | 380.3 | 0.0008 | 0.3/2 | 292.1 to 352.1 | 0.0196 |

V_S predicted from the table: 179.44 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 198.45 | -0.679 | 0.0712 | 337.34 | -2.070 | 0.1242 |
| 50 | 186.05 | 0.794 | 0.0294 | 323.80 | -0.022 | 0.0199 |
| 100 | 182.53 | 1.708 | 0.0133 | 320.95 | 0.095 | -0.0025 |
| 150 | 181.44 | 2.542 | 0.0193 | 320.71 | 0.072 | 0.0009 |
| 250 | 179.44 | 4.518 | 0.0191 | 320.56 | 0.190 | 0.0010 |
| 350 | 177.64 | 6.321 | 0.0169 | 320.47 | 0.276 | 0.0007 |
| 500 | 175.33 | 8.631 | 0.0141 | 320.38 | 0.366 | 0.0005 |

### tt_85 (mos_tt, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.535 | 0.08364 | 210.0 | 0.0257 | 0.3/2 | 136.8 to 196.8 | 0.0158 |
| PMOS | 1.772 | 0.02321 | 320.7 | 0.0062 | 0.3/2 | 303.2 to 363.2 | 0.0163 |

V_S predicted from the table: 162.11 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 221.34 | -17.732 | 0.9083 | 429.91 | -50.001 | 2.3358 |
| 50 | 180.97 | -1.995 | 0.1977 | 361.19 | -9.713 | 0.4892 |
| 100 | 167.93 | 2.484 | 0.0424 | 341.76 | -0.152 | 0.0608 |
| 150 | 165.01 | 3.885 | 0.0229 | 338.76 | 1.092 | 0.0082 |
| 250 | 162.11 | 6.430 | 0.0262 | 337.89 | 1.550 | 0.0036 |
| 350 | 159.60 | 8.929 | 0.0236 | 337.57 | 1.856 | 0.0026 |
| 500 | 156.36 | 12.169 | 0.0199 | 337.25 | 2.171 | 0.0018 |

### ss_m20 (mos_ss, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.202 | 0.2167 | 355.4 | 0.0182 | 0.3/2 | 148.5 to 208.5 | 0.0006 |
| PMOS | 1.203 | 0.03289 | 437.2 | 0.0000 | 0.3/2 | 291.5 to 351.5 | 0.0034 |

V_S predicted from the table: 182.82 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 200.63 | 0.125 | 0.0305 | 330.66 | -0.080 | 0.0183 |
| 50 | 189.24 | 0.925 | 0.0223 | 319.75 | 0.236 | 0.0023 |
| 100 | 185.91 | 1.726 | 0.0130 | 317.40 | 0.054 | -0.0043 |
| 150 | 184.84 | 2.561 | 0.0194 | 317.25 | -0.033 | -0.0001 |
| 250 | 182.82 | 4.550 | 0.0193 | 317.18 | 0.007 | 0.0004 |
| 350 | 181.00 | 6.369 | 0.0171 | 317.14 | 0.043 | 0.0003 |
| 500 | 178.67 | 8.700 | 0.0142 | 317.11 | 0.079 | 0.0002 |

### ss_85 (mos_ss, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.300 | 0.1052 | 271.0 | 0.0242 | 0.3/2 | 138.1 to 198.1 | 0.0090 |
| PMOS | 1.428 | 0.02569 | 377.9 | 0.0011 | 0.3/2 | 301.9 to 361.9 | 0.0139 |

V_S predicted from the table: 168.56 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 208.89 | -4.592 | 0.2719 | 376.84 | -12.514 | 0.6226 |
| 50 | 183.14 | 0.301 | 0.0716 | 343.40 | -1.973 | 0.1204 |
| 100 | 173.80 | 2.402 | 0.0276 | 333.31 | 0.160 | 0.0087 |
| 150 | 171.39 | 3.520 | 0.0219 | 331.85 | 0.203 | -0.0010 |
| 250 | 168.56 | 6.048 | 0.0261 | 331.44 | 0.280 | 0.0016 |
| 350 | 166.07 | 8.530 | 0.0234 | 331.28 | 0.427 | 0.0013 |
| 500 | 162.86 | 11.735 | 0.0196 | 331.12 | 0.585 | 0.0009 |

### ff_m20 (mos_ff, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.480 | 0.1213 | 235.0 | 0.0195 | 0.3/2 | 152.3 to 212.3 | 0.0301 |
| PMOS | 1.708 | 0.01909 | 316.3 | 0.0036 | 0.3/2 | 287.7 to 347.7 | 0.0337 |

V_S predicted from the table: 177.89 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 205.06 | -5.820 | 0.3459 | 362.66 | -20.632 | 1.0436 |
| 50 | 186.01 | 0.192 | 0.0765 | 329.97 | -3.000 | 0.1949 |
| 100 | 181.23 | 1.863 | 0.0165 | 323.28 | 0.102 | 0.0126 |
| 150 | 180.02 | 2.782 | 0.0207 | 322.58 | 0.456 | 0.0055 |
| 250 | 177.89 | 4.875 | 0.0201 | 322.11 | 0.892 | 0.0034 |
| 350 | 175.99 | 6.771 | 0.0178 | 321.83 | 1.174 | 0.0024 |
| 500 | 173.56 | 9.201 | 0.0149 | 321.54 | 1.464 | 0.0016 |

### ff_85 (mos_ff, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.994 | 0.07971 | 150.4 | 0.0332 | 0.3/2 | 140.3 to 200.3 | 0.0148 |
| PMOS | 2.323 | 0.02654 | 256.1 | 0.0221 | 0.3/2 | 299.7 to 359.7 | 0.0128 |

V_S predicted from the table: 158.05 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 266.21 | -54.305 | 2.5909 | 566.92 | -166.390 | 7.6243 |
| 50 | 189.07 | -9.165 | 0.5699 | 399.20 | -35.938 | 1.5953 |
| 100 | 165.82 | 2.971 | 0.0979 | 352.63 | -2.313 | 0.2571 |
| 150 | 161.21 | 5.601 | 0.0298 | 344.19 | 3.824 | 0.0478 |
| 250 | 158.05 | 8.305 | 0.0268 | 341.95 | 5.527 | 0.0072 |
| 350 | 155.48 | 10.860 | 0.0241 | 341.39 | 6.071 | 0.0043 |
| 500 | 152.16 | 14.173 | 0.0204 | 340.88 | 6.579 | 0.0028 |

### sf_m20 (mos_sf, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.239 | 0.1893 | 325.1 | 0.0185 | 0.3/2 | 178.7 to 238.7 | 0.0085 |
| PMOS | 1.306 | 0.02417 | 348.3 | 0.0008 | 0.3/2 | 261.3 to 321.3 | 0.0195 |

V_S predicted from the table: 210.23 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 229.29 | -0.637 | 0.0712 | 306.64 | -2.128 | 0.1265 |
| 50 | 216.90 | 0.832 | 0.0292 | 293.03 | -0.036 | 0.0206 |
| 100 | 213.38 | 1.749 | 0.0136 | 290.16 | 0.096 | -0.0024 |
| 150 | 212.28 | 2.604 | 0.0198 | 289.92 | 0.074 | 0.0009 |
| 250 | 210.23 | 4.625 | 0.0196 | 289.77 | 0.193 | 0.0010 |
| 350 | 208.38 | 6.470 | 0.0173 | 289.68 | 0.279 | 0.0007 |
| 500 | 206.02 | 8.835 | 0.0144 | 289.59 | 0.369 | 0.0005 |

### sf_85 (mos_sf, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.539 | 0.08237 | 240.5 | 0.0263 | 0.3/2 | 168.0 to 228.0 | 0.0159 |
| PMOS | 1.776 | 0.0232 | 288.4 | 0.0062 | 0.3/2 | 272.0 to 332.0 | 0.0162 |

V_S predicted from the table: 193.08 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 252.80 | -18.008 | 0.9246 | 399.30 | -50.265 | 2.3480 |
| 50 | 212.10 | -1.999 | 0.2007 | 330.32 | -9.776 | 0.4916 |
| 100 | 198.99 | 2.540 | 0.0430 | 310.81 | -0.160 | 0.0613 |
| 150 | 196.04 | 3.966 | 0.0234 | 307.79 | 1.097 | 0.0083 |
| 250 | 193.08 | 6.567 | 0.0268 | 306.92 | 1.558 | 0.0036 |
| 350 | 190.51 | 9.120 | 0.0241 | 306.60 | 1.863 | 0.0026 |
| 500 | 187.20 | 12.432 | 0.0203 | 306.28 | 2.178 | 0.0018 |

### fs_m20 (mos_fs, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.243 | 0.1892 | 264.9 | 0.0176 | 0.3/2 | 119.6 to 179.6 | 0.0084 |
| PMOS | 1.304 | 0.02531 | 408.7 | 0.0008 | 0.3/2 | 320.4 to 380.4 | 0.0201 |

V_S predicted from the table: 151.02 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 169.99 | -0.722 | 0.0723 | 365.87 | -2.161 | 0.1298 |
| 50 | 157.55 | 0.767 | 0.0294 | 352.24 | -0.027 | 0.0206 |
| 100 | 154.04 | 1.670 | 0.0129 | 349.37 | 0.098 | -0.0024 |
| 150 | 152.98 | 2.482 | 0.0188 | 349.13 | 0.077 | 0.0010 |
| 250 | 151.02 | 4.410 | 0.0187 | 348.98 | 0.200 | 0.0011 |
| 350 | 149.26 | 6.170 | 0.0165 | 348.89 | 0.289 | 0.0008 |
| 500 | 147.00 | 8.426 | 0.0138 | 348.80 | 0.382 | 0.0005 |

### fs_85 (mos_fs, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.539 | 0.08398 | 180.2 | 0.0252 | 0.3/2 | 108.2 to 168.2 | 0.0158 |
| PMOS | 1.780 | 0.02326 | 349.2 | 0.0064 | 0.3/2 | 331.8 to 391.8 | 0.0163 |

V_S predicted from the table: 133.48 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 192.90 | -17.957 | 0.9171 | 460.16 | -51.378 | 2.3973 |
| 50 | 152.31 | -2.068 | 0.1995 | 390.22 | -10.003 | 0.5032 |
| 100 | 139.24 | 2.435 | 0.0423 | 370.46 | -0.157 | 0.0628 |
| 150 | 136.33 | 3.817 | 0.0224 | 367.40 | 1.131 | 0.0085 |
| 250 | 133.48 | 6.308 | 0.0256 | 366.52 | 1.603 | 0.0037 |
| 350 | 131.02 | 8.753 | 0.0231 | 366.19 | 1.913 | 0.0026 |
| 500 | 127.85 | 11.924 | 0.0194 | 365.87 | 2.234 | 0.0018 |

## 3. Second simulation

`make param-check` (`bench/param_check.tcl`) compares each fitted table with a fresh ngspice operating point of the same device at `tt_27` and `ff_85`, and prints the ratio of the model's current to ngspice's. The point has V_GS at the device's operating point and V_DS of 0.45 V, away from the 0.25 V of the slope fit, so that the sense of lambda_DS matters. The model must lie within 10 percent of ngspice. The `tt_27` PMOS has a lambda_DS so small that a swapped sense moves its current by less than the tolerance, so that point does not catch it (the listed miss `swapped-pmos-tt27`).

The same run checks the shift table of each device at `ff_85`, where the constant lambda_DS is furthest off, at two V_DS between knots: 45 mV, where the shift is steep, and 455 mV. V_GS of the point is the table's own V_GS at that V_DS, so that the point lies at I_op, where the shift was measured. The shift and V_GS are interpolated by a natural cubic spline through the knots, continued as a straight line beyond the end knots. The model current with the shift must lie within 3 percent of ngspice. A table read backwards (s(V_DD - V_DS)) or with twice the shift fails at both points.

## 4. Run

The tables come from `make params` (`tclsh pigtrim/pigtrim.tcl extract`), which `make test` runs first. `pigtrim tables` puts them into this document (`make docs`, from `doc/parameters.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
