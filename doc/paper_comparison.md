# Comparison with the paper's calculated figures

Pigtrim's equation core was run on the transistor parameters of Table I of "Analysis of an Inverter-Based CMOS Envelope Detector" (Section IV-A), and its figures are printed beside the calculated values that the paper reports in Sections IV-B to IV-D. This is a comparison, not a gate. The run is `tclsh pigtrim/pigtrim.tcl paper`, which `make crosscheck` also runs.

## 1. Conditions

The paper states V_DD of 0.5 V and, for its calculation, one slope factor for both devices, the mean of the two (1.396 in the paper, 1.3955 from Table I). It gives no temperature, so 25 C is taken (V_T of 25.69 mV). Table I gives the currents I_o for the stated device sizes, so no W/L scaling is applied.

## 2. Figures

The table below gives Pigtrim's figures beside the published calculated values.

| Figure | Pigtrim | Published | Difference |
|---|---|---|---|
| V_S | 227.04 mV | 230 mV | -1.3 % |
| minimum A_V | -33.80 V/V at 226.4 mV | -33.86 V/V at 227 mV (0.454 of V_DD) | 0.2 % |
| minimum A'_V | -6768 1/V at 221.5 mV | -6767 1/V | 0.0 % |
| maximum A'_V | 6768 1/V at 231.2 mV | 4779 1/V, 3.0 mV above V_S | 41.6 % |

## 3. Differences

V_S is 3 mV below the published 230 mV, and equals the 227 mV that the paper reports for its simulation. With the individual slope factors of Table I in equations 11 and 13, as Pigtrim uses them for the kit's corners, V_S would be 233.7 mV. The minimum A_V and the minimum A'_V agree with the published values to 0.2 percent or better.

The maximum A'_V does not. Equations 12 to 17 are point-symmetric about the input at which V_OUT is V_DD/2 (226.4 mV here, where A_V also has its minimum), so equation 17 always gives extremes that are equal and opposite, whatever the parameters. Pigtrim's maximum is therefore 6768 1/V, and its two extremes lie 4.8 mV either side of that input. The published 4779 1/V cannot come from equation 17 with these inputs. Note that the point of symmetry is not V_S: the two are the same only when V_S is V_DD/2.
