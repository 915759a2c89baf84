# Nipra

Nipra is a library of Magic layout generators for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and the analog blocks that are drawn only from it. The first block is section 4, the highest-Q section of an eighth-order Bessel low-pass that approximates a Gaussian pulse shaper for GFSK at BT = 0.5 and 1.152 Mb/s (A Baseband Pulse Shaping Filter for Gaussian Minimum Shift Keying, section 5). Its -3 dB point is 576 kHz. The section is built from two single-ended Sallen-Key halves driven differentially, with triode MOS resistors tuned by a control voltage (VC) and folded-cascode unity-gain buffers, and it comes with a constant-gm bias.

This release holds the filter prototype and the first primitive, the triode MOS-resistor string, signed off at three sizes. The other primitives, the buffer, the section and the bias follow. Every part that is not built yet, and every figure that is not met yet, is listed in `signoff/pending`.

## Set-up

You need a machine with the ihp-sg13g2 PDK under `$PDK_ROOT` (default `/opt/pdk`), and with these tools on the PATH:

| Tool | Used for |
| --- | --- |
| magic | Running the layout generators and writing GDS |
| xschem | Netlisting schematics and testbenches |
| ngspice | Simulation |
| klayout, netgen | Used by the sign-off |
| signoff | The project's sign-off |
| python3 | The prototype and the unit tests, in a local virtual environment |

Two commands do everything from a fresh clone:

```sh
make        # build every layout and netlist into build/, then sign off every configuration
make test   # install the Python packages into .venv, run the unit tests, then make
```

Both stop with a clear message when a tool is missing. `.ci/run` does the same as `make test` after installing the system packages it uses, and then prints `signoff/pending`.

Other targets:

| Target | What it does |
| --- | --- |
| `make layouts` | Runs the generators in Magic and writes `build/gds/*.gds` |
| `make netlists` | Netlists every schematic and testbench into `build/xschem/` |
| `make prototype` | Recomputes the Bessel sections and the Gaussian comparison into `build/prototype/` |
| `make unit` | Runs the unit tests only |

## Sign-off

`signoff` is a tool that the project needs, and it is the project's sign-off. `make` runs `signoff run` on each configuration in `signoff/`. It checks DRC with the PDK's KLayout deck, matches each layout to its schematic with Magic and netgen, extracts RC parasitics, and runs the testbenches on the extracted netlists at the six corners of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

| Configuration | Cells | Limits |
| --- | --- | --- |
| `signoff/primitives.toml` | The size cells of every primitive | `signoff/primitives.limits.toml` |
| `signoff/section4.toml` | section4, buffer and bias (none drawn yet) | `signoff/section4.limits.toml` |

The limits files are equal copies of the locked specification, and are never edited here. `signoff/pending` lists what is open, one row each with its reason.

## Filter prototype

`prototype/bessel.py` designs the eighth-order Bessel low-pass normalised to -3 dB at 576 kHz, splits it into four second-order sections ordered by rising Q, and compares the step response of the whole filter with a Gaussian filter of BT = 0.5. It writes `sections.json` (f0 and Q of every section) and `section4.spice` (the f0 and Q targets that the testbenches include). The committed copies in `prototype/` must equal the ones that `make prototype` writes, which the sign-off checks.

`make prototype` at commit 451f254 gives these sections and this comparison.

| Section | f0 (kHz) | Q |
| --- | --- | --- |
| 1 | 1024.4 | 0.5060 |
| 2 | 1055.3 | 0.5596 |
| 3 | 1125.0 | 0.7109 |
| 4 | 1260.7 | 1.2257 |

| Step response | Value |
| --- | --- |
| Largest difference from the Gaussian, 50 % points aligned | 1.31 % of the final value |
| 10-90 % rise time, Bessel | 601.8 ns |
| 10-90 % rise time, Gaussian | 589.6 ns |

## Triode MOS-resistor string

The string is a series of five sg13_hv_nmos devices with a common gate (VC), bodies on the substrate and a dummy at each end, inside a p+ substrate ring. Its generator and the shared layout conventions are described in `lib/nipra/README.md`. The design resistance of each size is the Sallen-Key resistance R = 1/(4 pi f0 C2 Q) of section 4 with one C2 unit of 0.5, 1 or 2 pF.

| Size cell | W/L per device | Total W/L | Design resistance |
| --- | --- | --- | --- |
| triode_string_small | 1/2 | 1/10 | 103.0 kOhm |
| triode_string_medium | 2/2 | 2/10 | 51.5 kOhm |
| triode_string_large | 4/2 | 4/10 | 25.75 kOhm |

The testbench `xschem/string_tb.sch` holds 10 mV across each string at 0.8 V common mode and sweeps VC down from 4.5 V to 1.5 V at 0.79, 0.80 and 0.81 V of common mode. The design VC is found where the conductance crosses that of the design resistance. A failed search (no crossing inside the sweep) voids the run, so a string that needs more than 4.5 V fails rather than passes.

| Figure | Meaning |
| --- | --- |
| r25_kohm_SIZE, r33_kohm_SIZE | Resistance at VC = 2.5 V and 3.3 V |
| vc_design_SIZE | VC at which the string has its design resistance |
| cm_pct_SIZE | Resistance change in % for +10 mV of common mode, at the design VC |
| cgg_ff_SIZE, cgg_area_SIZE | Gate capacitance at VC = 2.5 V from a 100 kHz AC run, in fF and in fF/um2 of drawn gate |

### Measured figures

These figures come from `signoff run signoff/primitives.toml` on the extracted cells, in a clean clone of commit 451f254 on 2026-12-20 (`build/signoff/primitives/spec/values.csv` of that run).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| vc_design_small (V) | 2.271 | 2.520 | 2.356 | 2.630 | 2.184 | 2.409 |
| vc_design_medium (V) | 2.285 | 2.504 | 2.371 | 2.611 | 2.198 | 2.395 |
| vc_design_large (V) | 2.281 | 2.482 | 2.366 | 2.587 | 2.194 | 2.375 |
| r25_kohm_medium | 37.5 | 51.7 | 42.6 | 58.0 | 32.9 | 45.8 |
| r33_kohm_medium | 20.4 | 29.5 | 22.5 | 32.3 | 18.2 | 26.6 |
| cm_pct_medium (% per 10 mV) | 2.21 | 1.39 | 2.08 | 1.29 | 2.35 | 1.51 |
| cgg_area_medium (fF/um2) | 4.79 | 4.74 | 4.62 | 4.58 | 4.97 | 4.92 |

The worst design VC is 2.63 V (small string, slow_hot), 0.37 V inside the binding limit. The gate capacitance per um2 is above the 4.4 fF/um2 that the plan assumed, and the common-mode sensitivity ranges from 1.2 to 2.4 % per 10 mV, so the sizing script must take both from these runs.

Each size has one binding row, that its design resistance is reached with VC at or below 3.0 V at every corner, which leaves 0.3 V of the 3.3 V window for the capacitor corner and the buffer. The other figures have stretch rows. The planted fault `tests/faults/string_l_double.patch` doubles L in every string and must fail the binding row of each size.

## CI time

`.ci/run` installs its system packages, calls `make test` and prints `signoff/pending`. The parts were timed on 2026-12-20 in a clean clone of commit 451f254 with an empty HOME, pinned to two cores (`taskset -c 0,1`).

| Part | Time |
| --- | --- |
| System packages (apt-get, already installed) | 4 s |
| Python environment (`make venv`, empty HOME, packages from PyPI) | 35 s |
| Layouts (`make layouts`) | 1 s |
| Netlists (`make netlists`) | 1 s |
| Prototype (`make prototype`) | 3 s |
| Unit tests (`make unit`, 53 tests) | 18 s |
| Sign-off of the primitives, faults included | 54 s |
| Sign-off of section 4 (nothing drawn yet) | 1 s |
| Whole `.ci/run` | 119 s |

The budget is 60 minutes on two cores, of which the primitives may take 12 and section 4 with its bias 25.

## Repository

| Folder | Contents |
| --- | --- |
| prototype/ | Bessel sections and Gaussian comparison |
| lib/nipra/ | One generator procedure per file, and the package index |
| layout/ | Build scripts that call the generators for every size cell |
| xschem/ | Schematics, symbols and testbenches |
| signoff/ | Configurations, limits copies and the pending list |
| tests/ | Unit tests, with inputs written here in tests/cases/ and planted faults in tests/faults/ |
| doc/ | The design review table (`doc/design_review.rst`) and the bias rules of section 4 (`doc/section4.rst`) |
