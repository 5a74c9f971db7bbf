# Subthreshold parameters of the detector devices

## 1. Method

`pigtrim extract` fits the subthreshold model of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section III-A, equations 6 to 8) to single-device DC sweeps of `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice, through `cornerMOSlv.lib` at the process and temperature of each corner. The devices have the unit finger width of `envdet_core` (0.3 um), and every channel length of the sizing grid (0.5 um, 1 um, 2 um and 4 um) is fitted. The PMOS is handled in magnitudes. The NMOS has V_BS of 0 V, and the PMOS has its n-well at the corner's voltage of `sizing/well.csv` with its source at `vdet`, as in the detector, so that its tables describe the forward or reverse biased well that the benches apply. The grid study takes its own tables with the well at `vdet`. The fit runs in a fixed order, because I_o and V_t0 cannot be separated from subthreshold data alone.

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
| NMOS | 1.358 | 0.1146 | 258.0 | 0.0213 | 0.3/2 | 151.8 to 211.8 | 0.0169 |
| PMOS | 1.540 | 0.02273 | 339.8 | 0.0021 | 0.3/2 | 288.2 to 348.2 | 0.0224 |

V_S predicted from the table: 180.27 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 212.22 | -4.879 | 0.2887 | 359.63 | -14.714 | 0.7416 |
| 50 | 190.84 | 0.241 | 0.0709 | 328.68 | -2.190 | 0.1403 |
| 100 | 184.25 | 2.077 | 0.0201 | 320.97 | 0.135 | 0.0082 |
| 150 | 182.67 | 3.023 | 0.0212 | 320.11 | 0.277 | 0.0022 |
| 250 | 180.27 | 5.320 | 0.0227 | 319.73 | 0.535 | 0.0024 |
| 350 | 178.12 | 7.465 | 0.0202 | 319.53 | 0.734 | 0.0017 |
| 500 | 175.36 | 10.224 | 0.0169 | 319.32 | 0.940 | 0.0012 |

### tt_m20 (mos_tt, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.405 | 0.1334 | 294.7 | 0.0197 | 0.3/2 | 198.6 to 258.6 | 0.0268 |
| PMOS | 1.668 | 0.02488 | 288.6 | 0.0026 | 0.3/2 | 241.4 to 301.4 | 0.0284 |

V_S predicted from the table: 226.58 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 251.36 | -4.210 | 0.2626 | 304.94 | -12.306 | 0.6421 |
| 50 | 234.35 | 0.414 | 0.0618 | 279.49 | -1.555 | 0.1147 |
| 100 | 229.95 | 1.862 | 0.0160 | 274.30 | 0.132 | 0.0052 |
| 150 | 228.74 | 2.789 | 0.0210 | 273.78 | 0.315 | 0.0037 |
| 250 | 226.58 | 4.920 | 0.0206 | 273.42 | 0.637 | 0.0026 |
| 350 | 224.64 | 6.855 | 0.0182 | 273.21 | 0.852 | 0.0018 |
| 500 | 222.16 | 9.338 | 0.0152 | 272.98 | 1.074 | 0.0012 |

### tt_85 (mos_tt, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.378 | 0.09594 | 210.0 | 0.0239 | 0.3/2 | 102.9 to 162.9 | 0.0124 |
| PMOS | 1.519 | 0.02144 | 383.9 | 0.0029 | 0.3/2 | 337.1 to 397.1 | 0.0171 |

V_S predicted from the table: 131.13 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 177.07 | -8.480 | 0.4603 | 428.37 | -24.089 | 1.1633 |
| 50 | 146.88 | -0.402 | 0.1078 | 384.15 | -4.239 | 0.2325 |
| 100 | 136.44 | 2.358 | 0.0312 | 371.35 | 0.100 | 0.0239 |
| 150 | 133.91 | 3.522 | 0.0215 | 369.44 | 0.500 | 0.0019 |
| 250 | 131.13 | 5.980 | 0.0254 | 368.87 | 0.718 | 0.0024 |
| 350 | 128.70 | 8.399 | 0.0228 | 368.64 | 0.932 | 0.0018 |
| 500 | 125.57 | 11.528 | 0.0191 | 368.41 | 1.160 | 0.0013 |

### ss_m20 (mos_ss, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.226 | 0.195 | 355.4 | 0.0188 | 0.3/2 | 200.7 to 260.7 | 0.0065 |
| PMOS | 1.354 | 0.03291 | 345.5 | 0.0004 | 0.3/2 | 239.3 to 299.3 | 0.0123 |

V_S predicted from the table: 232.75 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 251.47 | -0.381 | 0.0592 | 283.74 | -1.303 | 0.0862 |
| 50 | 239.41 | 0.888 | 0.0271 | 270.39 | 0.111 | 0.0129 |
| 100 | 235.94 | 1.776 | 0.0137 | 267.58 | 0.081 | -0.0037 |
| 150 | 234.83 | 2.643 | 0.0201 | 267.37 | 0.022 | 0.0005 |
| 250 | 232.75 | 4.695 | 0.0199 | 267.25 | 0.107 | 0.0008 |
| 350 | 230.88 | 6.569 | 0.0176 | 267.18 | 0.173 | 0.0006 |
| 500 | 228.47 | 8.970 | 0.0146 | 267.12 | 0.241 | 0.0004 |

### ss_85 (mos_ss, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.399 | 0.09097 | 271.0 | 0.0252 | 0.3/2 | 169.5 to 229.5 | 0.0135 |
| PMOS | 1.635 | 0.02597 | 319.4 | 0.0029 | 0.3/2 | 270.5 to 330.5 | 0.0146 |

V_S predicted from the table: 197.90 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 245.96 | -9.800 | 0.5305 | 366.24 | -26.061 | 1.2528 |
| 50 | 214.26 | -0.542 | 0.1210 | 318.57 | -4.624 | 0.2528 |
| 100 | 203.44 | 2.478 | 0.0333 | 304.74 | 0.099 | 0.0259 |
| 150 | 200.81 | 3.716 | 0.0228 | 302.69 | 0.526 | 0.0019 |
| 250 | 197.90 | 6.308 | 0.0267 | 302.10 | 0.738 | 0.0024 |
| 350 | 195.34 | 8.853 | 0.0240 | 301.87 | 0.952 | 0.0018 |
| 500 | 192.05 | 12.149 | 0.0202 | 301.64 | 1.178 | 0.0013 |

### ff_m20 (mos_ff, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.380 | 0.1381 | 235.0 | 0.0186 | 0.3/2 | 135.9 to 195.9 | 0.0249 |
| PMOS | 1.553 | 0.0181 | 346.1 | 0.0027 | 0.3/2 | 304.1 to 364.1 | 0.0342 |

V_S predicted from the table: 163.30 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 186.84 | -3.513 | 0.2237 | 367.10 | -12.440 | 0.6477 |
| 50 | 170.70 | 0.462 | 0.0548 | 342.59 | -1.609 | 0.1156 |
| 100 | 166.50 | 1.772 | 0.0148 | 337.59 | 0.124 | 0.0060 |
| 150 | 165.35 | 2.642 | 0.0198 | 337.07 | 0.331 | 0.0040 |
| 250 | 163.30 | 4.660 | 0.0195 | 336.70 | 0.667 | 0.0027 |
| 350 | 161.47 | 6.492 | 0.0172 | 336.48 | 0.891 | 0.0019 |
| 500 | 159.12 | 8.840 | 0.0143 | 336.24 | 1.122 | 0.0013 |

### ff_85 (mos_ff, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.578 | 0.08291 | 150.4 | 0.0252 | 0.3/2 | 85.5 to 145.6 | 0.0160 |
| PMOS | 1.776 | 0.01958 | 359.8 | 0.0078 | 0.3/2 | 354.4 to 414.4 | 0.0175 |

V_S predicted from the table: 109.12 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 171.28 | -19.810 | 1.0063 | 495.92 | -62.519 | 2.9030 |
| 50 | 128.54 | -2.394 | 0.2175 | 417.35 | -12.445 | 0.6105 |
| 100 | 114.91 | 2.446 | 0.0442 | 395.36 | -0.350 | 0.0800 |
| 150 | 111.93 | 3.855 | 0.0221 | 391.89 | 1.359 | 0.0120 |
| 250 | 109.12 | 6.305 | 0.0252 | 390.88 | 1.955 | 0.0042 |
| 350 | 106.70 | 8.712 | 0.0227 | 390.51 | 2.304 | 0.0029 |
| 500 | 103.58 | 11.831 | 0.0191 | 390.16 | 2.660 | 0.0020 |

### sf_m20 (mos_sf, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.409 | 0.131 | 325.1 | 0.0201 | 0.3/2 | 229.9 to 289.9 | 0.0274 |
| PMOS | 1.682 | 0.02497 | 256.2 | 0.0026 | 0.3/2 | 210.1 to 270.1 | 0.0281 |

V_S predicted from the table: 257.75 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 282.80 | -4.334 | 0.2714 | 274.15 | -12.519 | 0.6516 |
| 50 | 265.62 | 0.431 | 0.0632 | 248.40 | -1.599 | 0.1169 |
| 100 | 261.19 | 1.903 | 0.0164 | 243.14 | 0.131 | 0.0054 |
| 150 | 259.96 | 2.853 | 0.0215 | 242.61 | 0.319 | 0.0037 |
| 250 | 257.75 | 5.030 | 0.0210 | 242.25 | 0.642 | 0.0026 |
| 350 | 255.77 | 7.008 | 0.0186 | 242.03 | 0.858 | 0.0018 |
| 500 | 253.23 | 9.546 | 0.0155 | 241.81 | 1.082 | 0.0013 |

### sf_85 (mos_sf, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.379 | 0.09448 | 240.5 | 0.0245 | 0.3/2 | 133.8 to 193.8 | 0.0126 |
| PMOS | 1.521 | 0.0212 | 351.5 | 0.0029 | 0.3/2 | 306.2 to 366.2 | 0.0170 |

V_S predicted from the table: 161.89 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 208.02 | -8.511 | 0.4651 | 397.97 | -24.392 | 1.1765 |
| 50 | 177.74 | -0.360 | 0.1084 | 353.49 | -4.312 | 0.2355 |
| 100 | 167.28 | 2.416 | 0.0316 | 340.60 | 0.094 | 0.0244 |
| 150 | 164.73 | 3.602 | 0.0220 | 338.68 | 0.507 | 0.0020 |
| 250 | 161.89 | 6.120 | 0.0260 | 338.11 | 0.728 | 0.0024 |
| 350 | 159.40 | 8.596 | 0.0234 | 337.88 | 0.943 | 0.0019 |
| 500 | 156.20 | 11.800 | 0.0196 | 337.65 | 1.171 | 0.0013 |

### fs_m20 (mos_fs, -20 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.406 | 0.133 | 264.9 | 0.0193 | 0.3/2 | 169.9 to 229.9 | 0.0268 |
| PMOS | 1.674 | 0.02479 | 317.0 | 0.0026 | 0.3/2 | 270.1 to 330.1 | 0.0290 |

V_S predicted from the table: 197.76 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 222.53 | -4.295 | 0.2656 | 334.31 | -12.768 | 0.6661 |
| 50 | 205.47 | 0.380 | 0.0624 | 308.41 | -1.618 | 0.1189 |
| 100 | 201.07 | 1.826 | 0.0157 | 303.14 | 0.134 | 0.0055 |
| 150 | 199.88 | 2.734 | 0.0206 | 302.61 | 0.327 | 0.0038 |
| 250 | 197.76 | 4.822 | 0.0201 | 302.24 | 0.657 | 0.0027 |
| 350 | 195.86 | 6.718 | 0.0178 | 302.02 | 0.877 | 0.0018 |
| 500 | 193.43 | 9.147 | 0.0148 | 301.79 | 1.105 | 0.0013 |

### fs_85 (mos_fs, 85 C)

| Device | n | I_o (uA) | V_t (mV) | lambda_DS | W/L (um/um) | fit window (mV) | RMS ln I_D |
|---|---|---|---|---|---|---|---|
| NMOS | 1.412 | 0.09274 | 180.2 | 0.0237 | 0.3/2 | 82.5 to 142.4 | 0.0135 |
| PMOS | 1.577 | 0.0219 | 397.9 | 0.0036 | 0.3/2 | 357.6 to 417.6 | 0.0172 |

V_S predicted from the table: 110.06 mV.

Shift of V_GS against V_DS at the operating current:

| V_DS (mV) | NMOS V_GS (mV) | NMOS shift (mV) | NMOS local lambda_DS | PMOS V_GS (mV) | PMOS shift (mV) | PMOS local lambda_DS |
|---|---|---|---|---|---|---|
| 20 | 158.63 | -10.386 | 0.5518 | 456.36 | -29.492 | 1.4123 |
| 50 | 126.34 | -0.753 | 0.1256 | 406.88 | -5.322 | 0.2856 |
| 100 | 115.39 | 2.331 | 0.0330 | 392.70 | 0.064 | 0.0310 |
| 150 | 112.80 | 3.514 | 0.0212 | 390.57 | 0.623 | 0.0031 |
| 250 | 110.06 | 5.933 | 0.0250 | 389.94 | 0.892 | 0.0027 |
| 350 | 107.67 | 8.315 | 0.0225 | 389.69 | 1.131 | 0.0020 |
| 500 | 104.58 | 11.397 | 0.0189 | 389.44 | 1.382 | 0.0014 |

## 3. Second simulation

`make param-check` (`bench/param_check.tcl`) compares each fitted table with a fresh ngspice operating point of the same device at `tt_27` and `ff_85`, and prints the ratio of the model's current to ngspice's. The point has V_GS at the device's operating point and V_DS of 0.45 V, away from the 0.25 V of the slope fit, so that the sense of lambda_DS matters. The model must lie within 10 percent of ngspice. The `tt_27` PMOS has a lambda_DS so small that a swapped sense moves its current by less than the tolerance, so that point does not catch it (the listed miss `swapped-pmos-tt27`).

The same run checks the shift table of each device at `ff_85`, where the constant lambda_DS is furthest off, at two V_DS between knots: 45 mV, where the shift is steep, and 455 mV. V_GS of the point is the table's own V_GS at that V_DS, so that the point lies at I_op, where the shift was measured. The shift and V_GS are interpolated by a natural cubic spline through the knots, continued as a straight line beyond the end knots. The model current with the shift must lie within 3 percent of ngspice. A table read backwards (s(V_DD - V_DS)) or with twice the shift fails at both points.

## 4. Run

The tables come from `make params` (`tclsh pigtrim/pigtrim.tcl extract`), which `make test` runs first. `pigtrim tables` puts them into this document (`make docs`, from `doc/parameters.md.in`), and `make doc-check` fails CI when the committed copy differs from the one rebuilt from the run.
