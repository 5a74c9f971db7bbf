# Pigtrim

Pigtrim sizes the front end of a wake-up receiver on IHP SG13G2 and proves the result on layout. The front end is one analog block, `envdet`: a subthreshold inverter used as an envelope detector at 0.5 V, and the 1.2 V bias that places its input at the point of greatest curvature. Pigtrim is a Tcl program built on the equations of "Analysis of an Inverter-Based CMOS Envelope Detector" (J. Ou and P. M. Ferreira, ICECS 2022). The detector and its bias are drawn by Magic scripts from the chosen sizes, and every figure is held against the specification after extraction by the sign-off command `signoff`.

## 1. Status

Pigtrim fits the subthreshold parameters of the kit's devices at all 11 corners, with a table of the shift of V_GS against V_DS beside each Table I (`pigtrim extract`, tables in `build/params`). It solves equation 12 with that shift and gives the paper's equations 12 to 20 beside it (`pigtrim solve`, with `pigtrim paper` on the paper's own Table I). A Python program solves both forms independently (`make crosscheck`). The `predict` bench holds Pigtrim's V_S, gain and curvature against the extracted core at every corner, and `make grid-study` holds them against single inverters at every channel length of the sizing grid. The detector core `envdet_core` is drawn, and runs through DRC, LVS, extraction and its characterisation bench at all 11 corners. It holds one unit inverter (the count is a sizing parameter), the coupling capacitor C_C on the NMOS gates with its pseudo-resistor R_B, a second R_B and a decoupling capacitor on the PMOS gates, and a PMOS source follower that drives `out`. Its sizes are hand-chosen values that the transient study led to (sizing/hand.json). The n-well of the detector PMOS is driven at each corner from a bench source at the voltage of `sizing/well.csv`, which the study chose, until the bias cell drives it. The transient study of the detector records the three attempts at the carrier-frequency k, the gain study (`study/gain_study.tcl`) and the n-well search (`study/well_search.tcl`), each run outside CI with its table committed. Everything the specification asks for that is not built or not met yet is listed in `signoff/pending`, which CI prints on every run. No release is cut while that list holds a row.

## 2. Tools

The tools below must be on the PATH. `.ci/run` installs the Debian and Python packages that are missing and stops with a message when one of the EDA tools is absent.

| Tool | Version | Used for |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | Pigtrim, own checks, tcltest |
| ngspice | 45 | every simulation |
| xschem | 3.4 (3.4.7 on the build machine) | schematics and their netlists |
| Magic | 8.3 | layout generators, extraction |
| KLayout | 0.30 | the kit's DRC and LVS decks |
| Netgen | 1.5 | LVS matching inside `signoff` |
| OpenVAF | OpenVAF-reloaded | Verilog-A model of k(V_B) (not used yet) |
| Python | 3.13, with numpy, scipy and pytest in `build/venv` | cross-check of the equation core and its tests |
| signoff | as installed on the machine | sign-off (Section 4) |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` for every run, because the machine's default names another kit. Pigtrim and the benches refuse any other value of `PDK`, so a command run outside make needs `PDK=ihp-sg13g2` in its environment. numpy, scipy and pytest are taken from PyPI into a virtual environment of `/usr/bin/python3`, since the system Python carries no scipy.

## 3. Commands

Two commands cover the project. Each installs what it needs.

| Command | Does |
|---|---|
| `make` | copies the sizing, fits the subthreshold parameters at every corner (`pigtrim extract`), netlists the schematics with xschem and draws the layouts under `build/` |
| `make test` | the unit tests (tcltest and pytest), the parameter check against fresh ngspice points, the cross-check, the build, `signoff run` on what was just built, the own checks that read its results, and the comparison of each generated document with its run; it ends on the sign-off verdict |

The generated documents (`doc/parameters.md`, `doc/prediction.md` and `doc/core_characterisation.md`) are rebuilt from the run into `build/docs` by `make doc-check`, which fails when a committed one differs. After a change that moves their figures, `make docs` copies the rebuilt ones into `doc/` to be committed. Edit the `.md.in` templates, never the generated files.

`pigtrim extract` and `make param-check` start one single-threaded ngspice run for each core by default. `make JOBS=2 test` limits them to two. `signoff` chooses its own parallelism, so on a shared machine the whole run is limited with `taskset -c 0,1 make test`.

## 4. Sign-off

`signoff` is a required tool. `make test` runs `signoff run signoff/envdet.toml` whole on the freshly built layouts and netlists. The specification (corners and rows) is `signoff/envdet.limits.toml`, a locked copy that `signoff/envdet.toml` includes and that is never edited. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

## 5. Repository

The project is organised as follows.

| Path | Contents |
|---|---|
| `pigtrim/` | Tcl sources of Pigtrim |
| `xschem/` | schematics and symbols |
| `layout/` | Magic Tcl generators |
| `bench/` | ngspice benches that `make test` and `signoff run` run, and the own checks that read them |
| `study/` | searches and studies with their committed tables, and the generators that turn them into documents (of these, `make test` runs only the grid study and the generators) |
| `check/` | Python cross-check and its tests |
| `sizing/` | hand-chosen starting sizes and the sizing grid |
| `signoff/` | sign-off configuration, the locked specification and `pending` |
| `tests/` | tcltest files, own test inputs (`cases/`), files from elsewhere (`fixtures/`), fault patches (`faults/`) |
| `doc/` | characterisation, design review table |
