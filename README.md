# Nipra

Nipra is a library of Magic layout generators for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and the analog blocks that are drawn only from it. The first block is section 4, the highest-Q section of an eighth-order Bessel low-pass that approximates a Gaussian pulse shaper for GFSK at BT = 0.5 and 1.152 Mb/s (A Baseband Pulse Shaping Filter for Gaussian Minimum Shift Keying, section 5). Its -3 dB point is 576 kHz. The section is built from two single-ended Sallen-Key halves driven differentially, with triode MOS resistors tuned by a control voltage (VC) and folded-cascode unity-gain buffers, and it comes with a constant-gm bias.

This release holds the filter prototype, the sizing of section 4, all six primitives signed off at three sizes each (the triode MOS-resistor string, the cap_cmim unit array, the substrate and n-well guard rings, the common-centroid differential pair and the cascode current mirror), and the section's buffer, drawn from them and signed off with its own testbench. Each generator draws a case clean in DRC and LVS or refuses it, and `lib/nipra/README.md` gives the limits. A layout structure check guards the rings and the centroids of the pairs and mirrors. Section 4 is drawn from the signed-off buffer, the large MIM array and four strings, passes DRC, LVS and extraction, and meets every binding row (f0, Q, distortion, noise, supply current and offset) at the six corners after extraction, with its bias inputs fed by ideal sources. The bias follows. Every part that is not built yet, and every figure that is not met yet, is listed in `signoff/pending`.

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
| `make prototype` | Recomputes the Bessel sections, the Gaussian comparison, the sizing of section 4 and the section's node sets into `build/prototype/`, when a script, a committed input, the limits or the section's netlist has changed since the last run |
| `make unit` | Runs the unit tests only |
| `make check` | Runs the layout structure check on every built layout |

## Sign-off

`signoff` is a tool that the project needs, and it is the project's sign-off. `make` runs `signoff run` on each configuration in `signoff/`. It checks DRC with the PDK's KLayout deck, matches each layout to its schematic with Magic and netgen, extracts RC parasitics, and runs the testbenches on the extracted netlists at the six corners of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

| Configuration | Cells | Limits |
| --- | --- | --- |
| `signoff/primitives.toml` | The size cells of the string (and one wide geometry), the MIM array, the two guard rings, the differential pair and the cascode mirror | `signoff/primitives.limits.toml` |
| `signoff/section4.toml` | section4, buffer and bias (the bias not drawn yet) | `signoff/section4.limits.toml` |

The limits files are equal copies of the locked specification, and are never edited here. `signoff/pending` lists what is open, one row each with its reason.

### Layout structure check

`make check` (also run by `make test`) reads every layout that `make layouts` builds, flattens and extracts it in Magic, and fails when a MOS device is not enclosed by a closed ring of its kind or when the two sides of a matched pair are too far apart. Each layout is checked in a Magic run of its own under `build/check/`, so a layout that Magic cannot read fails only its own line.

An nmos must be enclosed by p+ substrate tap diffusion and a pmos by n+ tap diffusion (thick or thin oxide in both cases). The device is enclosed when no path leads from its channel to the outside of the ring through anything that is not tap diffusion of that kind. Pieces of a ring that touch only at a corner leave it open, and so does a gap of one grid step (0.005 um). Metal1 is ignored, so a ring that is closed only in metal1 is open.

A pair is written in one of two ways. `GA/GB` takes the devices gated by each net. `d:MA/MB` takes the devices that have the net on a source or drain, which tells apart the outputs of a mirror whose units share one gate, and in a cascoded mirror `MA` holds both the bottom and the cascode units of output A. The centroid of each net is the mean of the channel centres of its devices, weighted by channel area, and the distance between the two centroids is held to the tolerance of the pair. A device with the net on both its source and its drain counts once.

Nets are found by their labels in the flattened layout. A block that places pairs and mirrors as subcells must label the nets of its own pairs in its top cell, on any metal (the buffer labels IN, OUT, fold_in and the other internal nets on metal4 or metal5). Magic names each net by its top-cell label. A label of a subcell is kept only under the instance name that Magic makes up when it reads the GDS (for example `core_abba_0.DA`), which is not a name to use in the table.

`check/structure.txt` gives one row per cell: the cell, `mos` or `none`, and any pairs of either kind, in any order, with their tolerances in um. A built layout without a row fails, and so does a row whose layout is not built. The check prints one line per cell and a summary, for example:

```
structure: triode_string_small ok, 7 devices in rings
structure: diff_pair_medium ok, 12 devices in rings, GA/GB centroids 0.000 um apart (tolerance 0.050 um)
structure: 21 cells, 0 failed, worst pair offset 0.000 um in diff_pair_small (GA/GB)
```

A failing line gives the first device outside its ring (`... not enclosed by an n-well ring`) or the pair over its tolerance (`GA/GB centroids 3.000 um apart, over the tolerance of 2.995 um`). A missing, empty or unreadable layout, a cell without MOS devices where they are expected, and a pair net that is not found, that reaches no device of its kind or that is one net with the other also fail. A pair net whose name is on two unconnected pieces fails as well (`net fold_in is split, fold_in is on 2 unconnected nodes`), because the check joins nets by name and would otherwise hide the open between the pieces. Magic's own output is kept in `build/check/structure.out`.

The two planted faults of the medium pair are caught only by this check, and each is a `[[fault]]` entry whose command is `make check`. `tests/faults/guard_ring_gone.patch` draws the medium pair without its n-well ring, and the check prints `not enclosed by an n-well ring`. `tests/faults/pair_aabb.patch` reorders the medium pair to AABB in both rows, and the check prints `GA/GB centroids 3.160 um apart, over the tolerance of 0.050 um`. Both were caught in the sign-off run quoted under the differential pair below.

The check does not see these cases, which pass it:

- a ring closed in diffusion whose metal1 is broken, or that is not connected to its port or net;
- a device enclosed by a ring that was drawn for another device, or one ring around many devices (no spacing and no one-ring-per-device rule);
- an nmos inside an n-well ring that lies inside a substrate ring, and a pmos whose own n-well does not join the ring's well;
- thin-oxide tap rings (psd, nsd) around the 3.3 V devices;
- pairs with mirrored fingers, other source and drain orientations, unequal finger counts or areas with a common centroid (three A fingers around one B), and missing dummies;
- a pair net that also reaches devices of another part of a block, which is the usual case for a `d:` net. The pair then has one centroid over every device on the net, so the part with the most channel area sets it, and opposite offsets of two parts cancel (a test case of AABB beside BBAA passes and is kept as a listed miss). In the buffer, `d:fold_in/fold_fb` takes the pair's drains with the sinks' bottom and cascode units, and at the first cut's sizes the pair has 20 um2 of the 630 um2 of channel on each side, so an offset of the pair alone is diluted about 30 times. A part drawn with the parameters of a size cell is held by that cell's own row instead;
- a dummy whose source or drain is tied to a `d:` net, which counts in that net's centroid like a unit.

On a tie the summary names the first pair in layout order. A Magic run that hangs is not stopped, because the check sets no time limit.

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

## Sizing of section 4

`prototype/sizing.py` sets the design point of section 4 from kit-model runs in ngspice at the six corners of the specification. It writes `sizing.json` and `sizing.rst`, whose committed copies are `prototype/sizing.json` and `doc/sizing.rst`, and the sign-off checks that `make prototype` reproduces both. `doc/sizing.rst` has every table, and the main figures are below.

The script models each half as a Sallen-Key with the strings as uniform RC lines, the capacitors at their kit values and the buffer as a single pole. The strings' resistance and capacitance come from kit-model runs of the string, with the measured gate capacitance and the small VC offset of the extracted string taken from `prototype/string_figures.csv` (the string run of commit 9b0b1b2). The buffer is the first cut in `prototype/buffer_first_cut.spice`, a folded cascode with a PMOS pair, long cascoded NMOS sinks, a slow cascoded PMOS mirror and an NMOS source follower in the unity-gain loop. Its multi-finger devices are sets of equal unit devices, as the buffer cell draws them (see Buffer below). Its loop bandwidth, gain, output resistance and input noise come from kit-model runs with the load that the section presents. One run of the whole section with this buffer at typ_cold corrects the single-pole model, which reads Q 0.74 % high because it leaves out the mirror's pole-zero pair.

| Item | Design point |
| --- | --- |
| C2 | One unit, 25.8 x 25.8 um, 1.002 pF |
| C1 | Six units and a fraction of 25.8 x 24.34 um, 6.961 pF |
| Ra and Rb | triode_string_medium (W/L 2/10), 38.6 to 46.6 kOhm tuned |
| Buffer | 33.1 uA each at typ_cold, 1 uA bias input |

The fraction of C1 is centred on the extracted buffer's loop bandwidth and the drawn section's wiring (`prototype/extracted.json`, see Section 4 below). These figures come from `make prototype` with that table, in the commit that added it (`prototype/sizing.json`).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| VC of the extracted string (V) | 2.411 | 2.713 | 2.579 | 2.972 | 2.253 | 2.484 |
| Q error (%) | +0.11 | +0.07 | +1.26 | +1.21 | -1.22 | -1.26 |
| Differential noise, 10 Hz to 5 MHz (uV) | 217 | 250 | 215 | 248 | 219 | 253 |
| Section current (uA), bias rise 1.0 cold and 1.45 hot | 66.14 | 95.93 | 66.11 | 95.87 | 66.17 | 96.00 |
| First cut's loop bandwidth (MHz) | 44.4 | 44.4 | 44.5 | 44.5 | 44.2 | 44.2 |
| Extracted buffer's loop bandwidth (MHz) | 31.5 | 31.4 | 31.3 | 31.2 | 31.7 | 31.6 |

The design point meets Q, noise and current together at fast_hot. The buffer must hold a loop bandwidth of at least 26.27 MHz, where Q rises 2 % over its typical value, and a gain of at least 60 dB. These two and the buffer's other rows are derived from the section before extraction, with the first cut, so that the extracted figures move the fraction and no row. The offset budget allows 4.71 mV of sigma per buffer, and the first cut has 1.46 mV from the kit's Pelgrom coefficients. The current is the tightest figure, with 4.0 uA left at the hot corners under a 1.45 times rise of a constant-gm bias.

The tests hold these figures against second calculations. `tests/test_section_study.py` runs a study deck of both halves with kit strings, kit capacitors and the sizing's single-pole buffer, searches VC until f0 at Y is on target at typ_cold, slow_hot and fast_cold, and holds the sizing's VC within 20 mV and its Q within 1 %. In the commit that added it the study deck lands within 1.3 mV and 0.15 % of the model. It also checks f0 = 1/(2 pi R C2 sqrt(m)) on an ideal section. `tests/test_sizing_kit.py` holds the unit capacitance to the kit's area and perimeter terms, the pair's gm to a finite difference, the predicted loop bandwidth to the loop run, the buffer's noise to the channel noise of its pair, sinks and loads, the supply current to the sum of its branches and the offset to 30 fixed-seed mismatch samples. It also runs the study deck with the buffer slowed to the minimum loop bandwidth and checks that Q rises by the 2 % allowance.

## MIM unit array

`lib/nipra/mim_array.tcl` places cap_cmim units from the PDK generator in a grid, assigns them to capacitors from a pattern, surrounds them with a narrow ring of dummy units on VSS inside a substrate ring, and routes each capacitor's plates to its own ports. The unit, the fraction and the three size cells are described in `lib/nipra/README.md`.

| Size cell | Capacitors | Ports |
| --- | --- | --- |
| mim_array_small | CA and CB, two units each | CA_T CA_B CB_T CB_B VSS |
| mim_array_medium | One half of the section, C1 of six units and two half-fractions, C2 of one unit | C1_T C1_B C2_T C2_B VSS |
| mim_array_large | The section's array, C1P, C2P, C1N and C2N in common centroid | C1P_T C1P_B C2P_T C2P_B C1N_T C1N_B C2N_T C2N_B VSS |

The testbench `xschem/mim_tb.sch` reads each capacitor as the coupling between its plates at 100 kHz, and the bottom-plate capacitance per unit area as the rest of the current into a driven bottom plate. The ratio C1/C2 is compared with the drawn area ratio, which the testbench holds as a fixed figure, so a unit lost from the layout and the schematic alike still shows. Each size has one binding row, a ratio error within 1.0 %, which keeps Q inside its 0.5 % share because Q goes with the square root of the ratio. The large array's ratios are also held to within 0.5 % over 30 fixed-seed mismatch samples (3 sigma) at the typical corners, with the kit's capacitor mismatch. The other rows (the values against the kit, the P/N match and the bottom-plate capacitance) are stretch rows.

The planted fault `tests/faults/c1_unit_removed.patch` removes one C1P unit from the large array in layout and schematic, and must fail the row ratio_err_large_p.

These figures come from `signoff run signoff/primitives.toml` on the extracted cells, as `.ci/run` ran it in a clean clone of commit 24ac253, with the fraction of C1 at 24.34 um (`build/signoff/primitives/spec/values.csv` of that run).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| ratio_err_small (%) | 0.004 | 0.004 | 0.004 | 0.004 | 0.005 | 0.005 |
| ratio_err_medium (%) | 0.072 | 0.072 | 0.065 | 0.065 | 0.080 | 0.080 |
| ratio_err_large_p (%) | 0.021 | 0.021 | 0.019 | 0.019 | 0.024 | 0.024 |
| ratio_err_large_n (%) | 0.021 | 0.021 | 0.019 | 0.019 | 0.024 | 0.024 |
| c1p_kit_large (% over the kit value) | 0.20 | 0.24 | 0.19 | 0.22 | 0.23 | 0.26 |

Over 30 mismatch samples the large array's ratio error spans -0.094 to +0.146 % (P) and -0.121 to +0.163 % (N) at 3 sigma. The bottom plate adds 18.7, 19.7 and 23.1 fF per unit area to the substrate in the small, medium and large cells, the same at every corner because the extracted wiring capacitance does not follow the kit's capacitor corner. The fault reads -14.38 to -14.39 % on ratio_err_large_p at all six corners in the same run.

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

## Guard rings

`lib/nipra/substrate_ring.tcl` and `lib/nipra/nwell_ring.tcl` each draw a closed ring around a box: p+ tap diffusion with a contact row and metal1 as the substrate tie (VSS), or n+ tap diffusion with contacts and metal1 in an n-well as the well's body tie, which is a port of its own. Their defaults (0.50 um wide, 1.00 um from the enclosed diffusion, 0.62 um of well beyond the n-well ring) follow the kit's rules for the 3.3 V devices, and each procedure names the rules that set them. Every substrate ring in the library, the string's and the MIM array's included, is drawn by `nipra::substrate_ring`. The string's geometry did not change when it moved to the procedure: a layout comparison of the three string cells before and after found no difference, and in the sign-off run of `.ci/run` in a clean clone of commit c01f869 every string row reads the values of the table under the triode string below, to the digits given there.

| Size cell | Enclosed device | Ring, outer (um) | Ports |
| --- | --- | --- | --- |
| substrate_ring_small, _medium, _large | One sg13_hv_nmos of W/L 1/0.5 | 4.18 x 4.00, 5.18 x 5.00 (1.0 um wide), 9.00 x 9.00 | D G S VSS |
| nwell_ring_small, _medium, _large | One sg13_hv_pmos of W/L 1/0.5 | as the substrate rings | D G S NW |

The command bench `xschem/ring_tb.py` drives 100 uA into the body node of the enclosed device in the extracted netlist, with every port grounded, and reads the resistance to the ring's port. The binding row of each size allows 50 Ohm, so that 1 mA of body current lifts the body by 50 mV at most. The extraction holds the ring's metal1, contacts and diffusion, and the n-well, but not the substrate's spreading resistance, so the figure is the ring's share of the tie only and is the same at every corner.

| Size cell | Body to port (Ohm) |
| --- | --- |
| substrate_ring_small | 8.66 |
| substrate_ring_medium | 8.44 |
| substrate_ring_large | 32.08 |
| nwell_ring_small | 1.17 |
| nwell_ring_medium | 1.08 |
| nwell_ring_large | 0.75 |

The string generator also draws long-L geometries clean now. With w = 20 um, l = 10 um and 12 units the dummies' metal1 straps are wider than 5 um, and two M1.f errors appeared beside them, so the gap beside a dummy grows from 0.40 to 0.60 um when its strap is wider than 5 um (l above 4.32 um). The three sizes keep their 0.40 um gap. That geometry is kept as the cell `triode_string_wide`, which the sign-off holds clean in DRC, LVS and PEX without bench rows.

## Differential pair

`lib/nipra/diff_pair.tcl` splits two matched devices into single-finger sg13_hv_pmos devices (sg13_hv_nmos as an option) placed in common centroid from a pattern of A and B, with a dummy at each row end, a shared source, and gates and drains routed on mirrored metal2 tracks and metal3 risers. The pmos pair is enclosed by an n-well ring, whose metal1 is the body port NW. `lib/nipra/README.md` describes the routing and the refusals.

| Size cell | Per device | Pattern (top row first) | Ports |
| --- | --- | --- | --- |
| diff_pair_small | W/L 10/1, 2 fingers | ABBA | GA GB DA DB S NW |
| diff_pair_medium | W/L 40/0.5, 4 fingers (the buffer's input pair) | ABBA over BAAB | GA GB DA DB S NW |
| diff_pair_large | W/L 80/0.5, 8 fingers | ABBAABBA over BAABBAAB | GA GB DA DB S NW |
| diff_pair_nmos | sg13_hv_nmos, W/L 20/1, 4 fingers, in a substrate ring | ABBA over BAAB | GA GB DA DB S VSS |

The testbench `xschem/pair_tb.sch` runs the three pairs with the body on the source, the inputs at the section's 0.8 V common mode and the drains held at 0.72 V, the folding-node voltage of the sizing's typ_cold run. The tail is the buffer's 14 uA, raised 1.30 times at 50 degC and above, the low rise with which the sizing runs its hot corners. It sweeps the differential input over +-50 mV and prints gm (the slope of I_A - I_B at zero input, one device's gm), gm/Id at half the tail, and the input offset at which the drain currents are equal.

The medium pair has two binding rows. Its gm must be at least 76.96 uS at every corner, the sizing's pair gm at which the buffer's loop bandwidth falls to its minimum (the largest over the corners, at fast_hot), as the sizing stood when the buffer's unit devices were first set. The sizing has since lowered that minimum to 76.72 uS, and the row stays where it was written. Its offset over 30 fixed-seed mismatch samples at typ_cold and typ_hot must lie within +-14.10 mV at 3 sigma, which is three times the sizing's per-buffer sigma budget (20 mV / 3 / sqrt(2)) less the sinks' and loads' parts. The other pair sizes have the same offset rows, and gm and gm/Id have stretch rows.

These figures come from `signoff run signoff/primitives.toml` on the extracted cells, as `.ci/run` ran it in a clean clone of commit 2e480f1 (`build/signoff/primitives/spec/values.csv` of that run).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| gm, medium (uS) | 126.7 | 126.9 | 124.5 | 124.9 | 128.8 | 129.0 |
| gm/Id, medium (1/V) | 18.1 | 14.0 | 17.8 | 13.7 | 18.4 | 14.2 |
| gm, small (uS) | 61.8 | 60.6 | 60.5 | 59.2 | 63.2 | 61.9 |
| gm, large (uS) | 149.4 | 148.4 | 147.2 | 146.3 | 151.6 | 150.4 |

| Offset, mean and 3 sigma over 30 samples (mV) | typ_cold | typ_hot |
| --- | --- | --- |
| diff_pair_small | -5.42 to +5.78 | -5.40 to +5.74 |
| diff_pair_medium | -4.11 to +3.07 | -4.10 to +3.07 |
| diff_pair_large | -3.70 to +3.49 | -3.68 to +3.48 |

The nmos pair has no bench rows, and the sign-off holds it clean in DRC, LVS and PEX and the layout check holds its centroids. The small pair misses its gm stretch row (59.2 to 63.2 uS against 76.96 uS), because it is not drawn for the buffer. `tests/test_pair_bench.py` holds the bench's gm of each size within 3 % of one kit-model device's gm at the same bias, and its offset sigma over 30 schematic samples within 0.7 to 1.4 times a hand estimate from the kit's mismatch parameters and the gate area (design review R14). The extracted medium pair reads a sigma of 1.2 mV against 2.0 mV on the schematic, because its four fingers are four devices in the extracted netlist, and the kit's length mismatch of each averages out.

## Cascode mirror

`lib/nipra/cascode_mirror.tcl` draws a current mirror of equal single-finger sg13_hv_nmos or sg13_hv_pmos units from a pattern of letters: R for the reference, X for an inner dummy and any other letter for one unit of that output. The ratio of an output to the reference is the ratio of their letter counts. With a cascode size the reference is a low-voltage cascode: the bottom gates join the reference's cascode drain (REF), the cascode gates join CG, and every cascode sits in one compact row of its own whose order reads the same from both ends, so the high-impedance drain tracks stay short. Without one the mirror is plain and the reference is a diode, and without an R the bottom gates are the port G. The pmos mirror sits in an n-well ring and the nmos mirror in a substrate ring. `lib/nipra/README.md` gives the options, the ports and the routing.

| Size cell | Use | Unit, cascode (W/L um) | Pattern (top row first) | Ports |
| --- | --- | --- | --- | --- |
| cascode_mirror_small | bias distribution to two IBIAS pins, 2:1:1 | nmos 2/10, 2/1 | ARRB over BRRA | REF MR DA MA DB MB CG S VSS |
| cascode_mirror_medium | the buffer's loads, 1:1 | pmos 3/20, 2.5/1 | RAAR over ARRA | REF MR DA MA CG S NW |
| cascode_mirror_large | the buffer's folding sinks, 1:10:10 | nmos 1.5/10, 1/1 | ABABABA, BABRBAB, ABABABA | REF MR DA MA DB MB CG S VSS |

The testbench `xschem/mirror_tb.sch` forces the design reference current into REF (2, 3 and 1 uA), biases CG with the buffer's own cascode-bias devices, and holds each output 0.1 V past the worst voltage that the buffer's first cut puts on it over the six corners. It prints the ratio error at the hold, the output resistance from an AC run at the hold, and the compliance, the lowest output voltage (for the pmos cell the least drop from VDD) at which the ratio error stays inside its row, from a DC sweep in 2 mV steps. The mismatch samples run the operating-point testbench `xschem/mirror_op_tb.sch`, which reads the ratio errors at the holds. The binding rows state what the buffer needs: the sinks' and loads' ratio errors within 0.5 mV of systematic offset at the least pair gm, their output resistance at least four times what 60 dB of gain needs at high_z, the compliance down to the hold, and the ratio error over 30 samples inside each part's share of the buffer's offset budget. The small cell's ratio rows hold the bias distribution within 1 %, and its resistance and mismatch rows are stretch rows.

These figures come from `signoff run signoff/primitives.toml` on the extracted cells, as `.ci/run` ran it in a clean clone of commit 2e480f1.

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Ratio error, large A / B (%) | 0.027 / 0.013 | 0.029 / 0.013 | 0.025 / 0.011 | 0.026 / 0.011 | 0.030 / 0.015 | 0.035 / 0.017 |
| Output resistance, large B (MOhm) | 486 | 390 | 502 | 437 | 462 | 328 |
| Compliance, large B (V) | 0.574 | 0.550 | 0.606 | 0.575 | 0.540 | 0.525 |
| Output resistance, medium A (MOhm) | 47,100 | 32,470 | 46,410 | 30,840 | 47,720 | 33,810 |
| Compliance, medium A, drop from VDD (V) | 0.384 | 0.450 | 0.389 | 0.457 | 0.379 | 0.445 |
| Ratio error, small A (%) | 0.005 | 0.006 | 0.003 | 0.005 | 0.007 | 0.008 |

Over 30 samples the ratio error lies within 3.33 % at 3 sigma for the large cell's outputs (row 7.30 %), 0.49 % for the medium cell (row 34.22 %) and 2.77 % for the small cell (stretch row 3 %). `tests/test_mirror_bench.py` reads known ratio errors, resistances and knees back from ideal mirrors, and holds the large cell's B output resistance at typ_cold (487 MOhm) to gm ro ro of its cascode and bottom devices from the kit model (394 MOhm, 480 MOhm with the body term). The layout check holds the centroids of A against B and of R against A within 0.050 um in each cell.

## Buffer

The buffer of section 4 is a cell of its own, `buffer`. It is a folded cascode with a PMOS input pair, cascoded NMOS folding sinks and cascoded PMOS loads, followed by an NMOS source follower. The gate of the pair's feedback device is a port of its own (FB), so that the testbench can break the loop there. The section ties FB to OUT, and the cell is then a unity-gain voltage buffer.

| Port | Direction | Description |
| --- | --- | --- |
| IN | input | Gate of the pair's input device |
| OUT | output | Source of the follower |
| FB | input | Gate of the pair's feedback device, tied to OUT by the section |
| IBIAS | input | Sinks the bias current. The rows are met with 1 uA below 50 degC and 1.30 to 1.45 uA from 50 degC. With 1 uA held at 85 degC and a like section's input as load, the section's Q row fails at slow_hot |
| VDD | supply | 3.3 V |
| VSS | supply | Ground and substrate |

Its devices are those of `prototype/buffer_first_cut.spice`, which the sizing runs, and `tests/test_buffer_bench.py` holds `xschem/buffer.sch` to that netlist device by device. IBIAS sinks 1 uA from the diode-connected input of a PMOS mirror, and every branch, the tail included, is mirrored from it and draws from VDD (design review R13). The cascode gates are biased inside the cell from the same current.

`layout/buffer.tcl` draws every part with the library's procedures (the pair with `diff_pair`, the sinks, the loads and the three bias mirrors with `cascode_mirror`, the follower, the compensation device and the two cascode-bias diodes as one-unit `triode_string` cells), places them and wires them on metal4 and metal5. `lib/nipra/README.md` gives the floor plan, the wiring and the extracted net capacitances. The cell is 180.6 by 117.5 um (21,271 um2). FB runs on its own piece of the OUT track and ends 1 um short of OUT, where the section closes the gap. The layout check holds the pair's IN/FB centroids, the folding sinks (fold_in against fold_fb) and the loads (load_in against load_fb) within 0.050 um.

The testbench `xschem/buffer_tb.sch` runs the extracted buffer with the section's load at OUT (C1 of 6.35 pF in series with node X, 23.2 kOhm and 95.7 fF to ground), and with FB tied to OUT through a Tian probe: a 0 V source from FB to OUT and a current source into FB. IBIAS comes from an ideal source of 1 uA, times 1.30 from 50 degC up, the low rise of a constant-gm bias where the pair's gm is least.

Both probe sources are zero except in two AC runs, so every other analysis sees the closed loop through the 0 V source. The closed loop gives H, the response from IN to OUT, and L = H/(1 - H) is the single loop that gives the measured closed loop, which is what the section's Q sees. The crossover of L is the loop bandwidth, and L at 10 Hz is the gain. The loop's own gain T comes from the probe. One AC run puts a unit voltage in the 0 V source and reads v(OUT) and v(FB), and a second puts a unit current into FB and reads the current i from FB to OUT through the source. Tian's formula combines them, and corrects for the current that FB draws:

T = (v(FB) (i - 1) - v(OUT) i) / (v(FB) (2 - i) - v(OUT) (1 - i))

The phase margin is read from T at its own crossover. The two readings would agree if IN and FB reached the output alike. They do not near the crossover, so L crosses lower than T and shows more margin (see the figures below). The testbench also reads the gain at 10 Hz, the output impedance at f0 with an AC current into OUT, the gain error 1 - dVout/dVin from a DC sweep of IN (with `xschem/buffer_tb.py`), the input-referred noise density, and the supply current at the low rise and again at the high rise of 1.45. The offset over 30 fixed-seed samples comes from the operating-point testbench `xschem/buffer_op_tb.sch`, which holds the buffer as the main testbench does.

The rows are the project's own and are named buffer_ROW in `signoff/section4.toml`. Each row's `about` gives its derivation.

| Row | Limit |
| --- | --- |
| buffer_fu | crossover of L at least 26.27 MHz, the sizing's minimum, where Q rises by the 2 % buffer-bandwidth allowance |
| buffer_a0 | L at 10 Hz at least 60 dB |
| buffer_pm | phase margin of T at least 60 degrees |
| buffer_zout | at most 219 Ohm at f0, a quarter of the buffer-bandwidth allowance |
| buffer_err_055, _080, _105 | within +-0.174 % at 0.55, 0.80 and 1.05 V, the 0.5 % gain-error allowance of Q |
| buffer_swing_lo, _hi | the gain error stays in its row from at most 0.55 V to at least 1.05 V |
| buffer_offset | within +-14.14 mV at 3 sigma over 30 samples at typ_cold and typ_hot |
| buffer_noise_100k, _1m | at most 30 nV/rtHz |
| buffer_idd | at most 34 uA at typ_cold |
| buffer_idd_max | at most 50 uA at every corner with the high rise |

These figures come from `signoff run signoff/section4.toml` on the extracted buffer, run in a working copy of commit 67afd75 (`build/signoff/section4/spec/values.csv` and the bench's run logs of that run). The run ended in SIGNOFF OPEN, with every buffer row holding and only rows of the pending list failing.

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Loop bandwidth, crossover of L (MHz) | 31.5 | 31.4 | 31.3 | 31.2 | 31.7 | 31.6 |
| Phase margin of L (degrees) | 64.7 | 63.7 | 64.4 | 63.4 | 64.9 | 64.0 |
| Crossover of T (MHz) | 38.1 | 37.8 | 37.9 | 37.7 | 38.2 | 37.9 |
| Phase margin of T (degrees) | 63.9 | 62.6 | 63.6 | 62.3 | 64.1 | 62.9 |
| Gain, L at 10 Hz (dB) | 85.3 | 83.4 | 85.5 | 83.9 | 85.0 | 82.9 |
| T at 10 Hz (dB) | 85.8 | 84.2 | 85.9 | 84.3 | 85.8 | 83.9 |
| Output impedance at f0 (Ohm) | 97 | 96 | 98 | 98 | 96 | 95 |
| Gain error at 0.55 V (%) | 0.0088 | 0.0138 | 0.0083 | 0.0123 | 0.0094 | 0.0154 |
| Swing, gain error in its row (V) | 0.24 to 1.77 | 0.31 to 1.67 | 0.23 to 1.72 | 0.29 to 1.61 | 0.26 to 1.83 | 0.32 to 1.72 |
| Noise at 100 kHz / 1 MHz (nV/rtHz) | 20.8 / 21.4 | 24.2 / 24.9 | 21.2 / 21.6 | 24.7 / 25.1 | 20.4 / 21.2 | 23.8 / 24.7 |
| Supply current at the high rise (uA) | 33.1 | 48.0 | 33.1 | 48.0 | 33.1 | 48.1 |

T crosses 1.20 to 1.21 times higher than L in the drawn buffer, and its margin is 0.8 to 1.1 degrees lower. buffer_pm holds with 2.3 degrees to spare at slow_hot.

The supply current is 33.1 uA at typ_cold, and the offset over 30 samples lies within -3.48 to +4.30 mV at 3 sigma. The schematic reads 43.5 MHz and 73.0 degrees from L and 43.8 MHz and 68.8 degrees from T at typ_cold. The extracted wiring of the folding nodes, the tail and OUT takes the difference (design review R15), and the sizing, which centres Q on the schematic first cut, will have to take the extracted buffer when the section is drawn (R1).

`tests/test_buffer_layout.py` draws the buffer with its build script, extracts it flat in Magic and checks that the ports come in the schematic's order, that FB gates the pair's four feedback fingers and nothing else, and that OUT gates nothing.

`tests/test_buffer_bench.py` checks the testbench on ideal two-pole buffers of known loop gain, output resistance, offset, noise and supply current, and compares the schematic figures at typ_cold with second calculations. The ideal buffer has an FB port too, so both loop readings are checked.

| Case (ideal buffer) | Probe, T | H/(1 - H), L | Expected T |
| --- | --- | --- | --- |
| a0 = 1000, poles at 40 kHz and 200 MHz, stiff output | 39.26 MHz, 78.95 degrees | 39.26 MHz, 78.95 degrees with 1 Ohm out | 39.25 MHz, 78.95 degrees by hand |
| a0 = 3000, poles at 10 kHz and 50 MHz, stiff output | 26.51 MHz, 62.09 degrees | | 26.51 MHz, 62.09 degrees by hand |
| as above with 1 kOhm out, 2 pF on FB and a 60 MHz pole on IN alone | 34.65 MHz, 56.54 degrees | 23.33 MHz, 61.44 degrees | 34.65 MHz, 56.54 degrees |
| a0 = 0.5, or a crossover beyond the 1 GHz sweep | no figure, failed measure | no figure | fails |

The probe is held within 0.3 % of the crossover and 0.2 degrees of the margin. In the second case the voltage run alone, -v(OUT)/v(FB), would read 28.41 MHz and 78.25 degrees, because it misses the current that FB draws. These figures were printed by `pytest -s tests/test_buffer_bench.py` at commit 67afd75.

On the schematic at typ_cold the probe reads 43.77 MHz and 68.76 degrees, and H/(1 - H) 43.46 MHz and 73.04 degrees, so the crossovers agree within 0.8 % and the closed-loop reading overstates the margin by 4.3 degrees. The sizing's own loop break, which drives the feedback gate from an ideal source so that OUT does not carry the gate, reads 44.37 MHz and 71.73 degrees. The test holds the probe's crossover within 2 % of L's and within 3 % of the sizing's, L's margin 2 to 7 degrees above the probe's, and the sizing's 0 to 5 degrees above it. The loop bandwidth (43.5 MHz) is 1.37 times below half the pair's gm over the high-impedance node's capacitance times the follower's gain (59.4 MHz), because the load mirror's pole-zero pair and the folding nodes' pole are left out of that estimate, and 2.1 % below the sizing's own loop-break run. The gain is within 1.06 times gm times the cascoded output resistance times the follower's gain (85.3 against 85.8 dB), and the noise at 1 MHz is 1.41 times the channel noise of the pair with the sinks' and loads' shares (21.7 against 15.4 nV/rtHz, gamma 2/3), which leaves out the sinks' flicker noise that the 1.5/10 units raise.

The planted fault `tests/faults/buffer_pair_w.patch` quarters the pair's W in the schematic and the layout. It is caught by buffer_fu at every corner (21.0 to 21.5 MHz) and, in a second entry, by buffer_noise_100k (33.6 to 41.8 nV/rtHz). Design review R6 has the figures.

## Section 4

Section 4 (cell `section4`, `xschem/section4.sch`) is two unity-gain Sallen-Key halves driven differentially. In each half Ra runs from the input to X, Rb from X to Y, C1 from X to the buffer's output and C2 from Y to VSS, and the buffer follows Y. Ra and Rb are strings of five sg13_hv_nmos devices of W/L 2/2 (`xschem/section4_string.sch`, the sizing's string), with every gate on VC. C1 and C2 of both halves come from one `mim_array_large`, and the buffer is the signed-off `buffer` cell with FB tied to OUT. The schematic holds no ideal element.

| Port | Direction | Description |
| --- | --- | --- |
| INP, INN | input | Differential input, common mode 0.8 V |
| OUTP, OUTN | output | Differential output, unity DC gain |
| VC | input | Gate voltage of every string device, 0 to 3.3 V |
| IBIAS_P, IBIAS_N | input | Bias current of each buffer, sunk from a diode-connected PMOS input. The rows are met with 1 uA per pin below 50 degC and 1.30 to 1.45 uA from 50 degC. With 1 uA held at 85 degC and a like section's input as load, the Q row fails at slow_hot |
| VDD | supply | 3.3 V, the section's own branches only |
| VSS | supply | Ground and substrate |

The inner nets XP, YP, XN and YN are labelled in the top cell of the layout, so that testbenches probe Y on the extracted section and the layout check names the section's pairs.

### Layout

`layout/section4.tcl` reads the signed-off `buffer` and `mim_array_large` from their GDS, read-only, so that the section holds them exactly as they were signed off, and draws the four strings with `triode_string` at the sizing's geometry. The array stands at the centre with one buffer below it and its mirror image above, and the strings of each half lie between them. IN and OUT leave each buffer on TopMetal1, because the buffer's metal4 and metal5 are taken. The script closes each buffer's FB gap in its top cell. `lib/nipra/README.md` gives the floor plan, the wiring and the extracted net capacitances. The cell is 185.8 by 400.2 um (74,344 um2), so the 40,000 um2 stretch row misses until the buffer is folded. The layout check holds each buffer's pair (YP against OUTP, YN against OUTN) within 0.050 um. The section is clean in DRC, LVS (72 devices) and extraction, with 2361 fF of wiring.

### Sizing from the extracted parts

The sizing centres the fraction of C1 on the extracted parts. `make extracted` runs `signoff extract signoff/section4.toml buffer section4` and `prototype/extracted.py`, which writes `prototype/extracted.json`: the extracted buffer's loop bandwidth at each corner, read as in the buffer's testbench (31.2 to 31.7 MHz), and the section's wiring at X, Y and each output, with the couplings between the halves. The sizing reads that table, replaces the first cut's loop bandwidth (44.2 MHz) with the extracted one, and adds the wiring to its model of a half. A coupling between the halves counts twice, because the section is driven differentially. The largest is the 40 fF between the C1P and C1N top plates. `tests/test_extracted.py` holds the committed table within 2 % of a fresh extraction of the built cells, and checks the sums on a small hand-made netlist and the loop reading on a one-pole buffer of 30 MHz.

The fraction grew from 7.48 to 24.34 um (0.95 pF), and the array and both MIM schematics were redrawn with it. The buffer's rows are still derived from the schematic section before extraction, so the extracted figures move the fraction and no row. `doc/sizing.rst` has the figures.

### Tuning testbench

The testbench `xschem/tune_tb.sch` drives the section differentially (0.5 V of AC on each input, common mode 0.8 V) and feeds IBIAS_P and IBIAS_N from ideal sources at the buffer testbench's rise (1 uA, 1.30 times from 50 degC up). Until the bias cell is drawn, no section row is signed off that way, and `unbuilt:feed:section_bias` stays on the pending list. The VC search is one ngspice fragment, `xschem/tune_search.ctl`, which the distortion and noise testbenches include too. A deck includes it with `.include` ahead of its own `.control` block. The fragment's `.control` block runs first and leaves VC at the tuned value. Note that signoff reads `.include` lines in a deck but not a `source` inside `.control`.

The search reads f0 at the -90 degree point of V(Y)/V(IN) for each half and for the difference, never at the output (design review R5), and Q as the gain there over the gain at 1 kHz. On the drawn section this point lies below the pole pair of the section's response, because the strings' distributed gate capacitance and the buffer's own poles add phase at Y. f0_error_pct and q_error_pct are therefore errors of the -90 degree reading, not of the pole pair. A deck sees its temperature and not its process, so the search starts at the sizing's typical VC for the temperature (`prototype/tune_start.spice`, written by the sizing) and then goes to the sizing's fast VC if f0 reads high or its slow VC if it reads low, which brackets the target. Secant steps follow, at most four AC steps in all, over 200 points a decade from f0/1.4 to 1.4 f0, never above 3.3 V. A step whose sweep holds no -90 degree point is read again on a coarse sweep ten times wider, which gives the secant a reading but is never reported, so that a design far from its sizing (the L-doubled strings) is still searched. The search tunes the difference. It prints vc, f0_error_pct and q_error_pct (the largest magnitude of the two halves and the difference) and the signed error of each. A search whose sweep never holds a -90 degree point prints these as failed (design review R9), and the bench lists them in its `may_fail`. The deck then reads f0 at the tuned VC with the input common mode at 0.79 V and 0.81 V (design review R11).

The operating point does not depend on VC, because no DC current flows in the strings, but from zero ngspice needs about 1,000 gmin steps to find it on the extracted section (design review R16). Every section testbench therefore includes `prototype/op_start.spice`, which sets a `.nodeset` card on each of the section's 48 nets at its typical operating point. `prototype/op_start.py` (run by `make prototype`) writes it from one operating point of the section's schematic at tt and 0 degC, and the sign-off checks that the committed copy equals the built one. From these node sets an operating point of the extracted section takes about a dozen iterations at any corner (13 at fast_hot and slow_cold, 0.15 s against 6.8 s cold with KLU). KLU is on during the search and off at the end, because ngspice refuses a noise analysis under KLU. Each node set goes through a parameter, because ngspice then stops on a node set of a net that the circuit lacks, where a plain value would be dropped with a warning. The ideal test decks hold the same nets.

These figures come from `signoff run signoff/section4.toml` in `.ci/run` on a clean clone of commit 24ac253, pinned to two cores (`build/signoff/section4/spec/values.csv` and the runs' logs).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| VC (V) | 2.385 | 2.671 | 2.548 | 2.918 | 2.232 | 2.451 |
| f0_error_pct, -90 degree reading at Y, worst half | 0.17 | 0.17 | 0.16 | 0.16 | 0.19 | 0.19 |
| Q error P / N / difference (%) | +1.01 / +1.13 / +1.07 | +1.04 / +1.16 / +1.10 | +2.10 / +2.21 / +2.15 | +2.13 / +2.24 / +2.18 | -0.26 / -0.12 / -0.19 | -0.22 / -0.08 / -0.16 |
| Q error predicted by the sizing (%) | +0.11 | +0.07 | +1.26 | +1.21 | -1.22 | -1.26 |
| f0 shift at 0.79 / 0.81 V common mode (%) | +1.82 / -1.79 | +1.09 / -1.08 | +1.54 / -1.52 | +0.88 / -0.87 | +2.16 / -2.11 | +1.35 / -1.34 |

The -90 degree reading holds f0 within 0.19 % and Q within 2.24 % at every corner, inside the 2.5 % that the section aims at, and both rows are met as the testbench reads them, with the ideal bias feed. At these VCs, however, the pole pair of the section's response lies more than 1 % above the computed f0, so f0 read as the pole frequency fails the row's 1 % at these VCs. The halves' f0 differ by 0.3 to 0.4 %, because YN carries 5 fF more of the array's own wiring than YP. The difference's Q reads 0.9 to 1.1 % above the sizing's prediction at every corner, so the section shows the sizing's spread of 2.5 %, shifted up. The sizing calibrates its single-pole buffer against the schematic first cut, and that calibration does not carry the drawn buffer's own poles. The common-mode shift is 0.9 to 2.2 % per 10 mV, so f0 holds its 1 % row only with the common mode within about 5 mV of 0.8 V.

`tests/test_tune_bench.py` runs the bench on ideal sections (`tests/cases/ideal_section.spice`: resistors whose conductance follows VC, ideal capacitors and one-pole buffers) against the closed-form transfer functions. With 50 MHz buffers and the resistors set so that the output's -90 degree point is on target, the pole pair lies 0.94 % high and the bench reads +1.00 % at Y. It then tunes and reads Q = 1.2617, within 0.1 % of design review R5's 1.2625. The tests also cover a crossing outside the sweep on either side, a target just inside and just past 3.3 V, unequal halves in both orders, a missing or garbled target, start value or Y, and the node sets against the section's nets.


### Distortion, noise, operating-point and supply testbenches

Four more testbenches judge the section's other rows on the extracted section at the six corners. thd, thd576 and noise include the same search as the tune testbench and run at the VC that it finds, and each reports that VC. op and psrr run with no search, because no DC current flows in the strings and the operating point does not depend on VC (design review R16). A deck sees its temperature and not its process, so op and psrr hold VC at the sizing's typical VC for the temperature, where the search starts. Every deck feeds IBIAS_P and IBIAS_N from ideal sources at the buffer testbench's rise, as the tune testbench does.

| Testbench | Figures | Method |
| --- | --- | --- |
| `xschem/thd_tb.sch` | thd_db, hd2_db to hd9_db, fund_vpp | Transient at the tuned VC with 1 Vpp differential at 50 kHz around 0.8 V. One settling period and one measured period, at a fixed step of a sixteenth of the 9th harmonic's period (144 steps a period). `xschem/thd_tb.py` takes the DFT of V(OUTP) - V(OUTN) over the measured period and sums harmonics 2 to 9 |
| `xschem/thd576_tb.sch` | as thd | As thd, with 0.5 Vpp at 576 kHz and two settling periods (stretch row) |
| `xschem/noise_tb.sch` | out_uvrms, out_nv_1k, out_nv_1m | Noise analysis of V(OUTP, OUTN) at the tuned VC, 20 points a decade from 10 Hz, and one more point at 5 MHz, where the decade grid does not land. `xschem/noise_tb.py` integrates the spectrum from 10 Hz to 5 MHz as a power law between points |
| `xschem/op_tb.sch` | idd_ua, idd_max_ua, ibias_ua, ibias_p_ua, ibias_n_ua, offset_mv, vc | Operating point with both inputs at 0.8 V. idd_ua is all the current that the section draws from VDD, the 2 uA (2.6 uA from 50 degC) that leaves through the bias pins included. The bias pins' currents are read through 0 V sources (design review R13). idd_max_ua is read again with the feed at the high rise of 1.45 from 50 degC |
| `xschem/psrr_tb.sch` | psrr_db, psrr_p_db, psrr_n_db | AC of 1 V on VDD at 100 kHz, with no AC on the inputs. Each figure is clipped at 200 dB, so that a perfectly symmetric deck reads 200 and never infinity |

The thd transient is one shared fragment, `xschem/thd_run.ctl`, which both decks include after the search. It runs on KLU, writes the measured periods and the conditions (frequency, counts and whether the search found a -90 degree point), and the post script fails unless the window holds whole periods at the declared step, with the strongest bin at the fundamental. A run whose search found no -90 degree point runs no transient and writes no spectrum, so thd and noise then fail instead of reading an untuned section. The noise deck leaves the solver on sparse, because ngspice refuses a noise analysis under KLU.

These figures come from `signoff run signoff/section4.toml` in `.ci/run` on a clean clone of commit 9eb84b7, pinned to two cores (the runs' logs under `build/signoff/section4/spec/`).

| Figure | typ_cold | typ_hot | slow_cold | slow_hot | fast_cold | fast_hot | Row |
| --- | --- | --- | --- | --- | --- | --- | --- |
| thd_db at 50 kHz, 1 Vpp (dB) | -53.04 | -61.69 | -56.03 | -65.21 | -49.88 | -58.15 | at most -40 |
| hd3_db at 50 kHz (dB) | -53.06 | -61.69 | -56.04 | -65.22 | -49.92 | -58.16 | |
| thd_db at 576 kHz, 0.5 Vpp (dB) | -30.35 | -38.66 | -32.92 | -42.17 | -27.88 | -35.35 | at most -40, stretch |
| out_uvrms, 10 Hz to 5 MHz (uV) | 227.0 | 261.8 | 224.3 | 259.4 | 229.7 | 264.7 | at most 300 |
| Sizing's noise prediction (uV) | 216.8 | 250.1 | 215.1 | 248.2 | 219.0 | 252.7 | |
| idd_ua (uA) | 66.20 | 86.10 | 66.18 | 86.05 | 66.24 | 86.17 | at most 100 |
| idd_max_ua, high rise (uA) | 66.20 | 96.03 | 66.18 | 95.97 | 66.24 | 96.11 | |
| ibias_ua, both pins (uA) | 2.0 | 2.6 | 2.0 | 2.6 | 2.0 | 2.6 | |
| psrr_db at 100 kHz (dB) | 142.2 | 148.8 | 133.9 | 149.7 | 148.1 | 150.8 | at least 40, stretch |
| psrr_p_db, one output (dB) | 72.2 | 71.9 | 71.9 | 71.6 | 72.4 | 72.1 | |

| Offset over 30 samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row |
| --- | --- | --- | --- | --- | --- |
| typ_cold (offset) | 0.136 mV | 2.692 mV | -7.94 mV | +8.21 mV | -20 to 20 mV |
| typ_hot (section_offset_hot) | 0.142 mV | 2.638 mV | -7.77 mV | +8.05 mV | -20 to 20 mV |

Every binding row of the section is met with the ideal bias feed, so none of them is on the pending list, while `unbuilt:feed:section_bias` keeps the section from being signed off until the bias cell feeds it (design review R12). The distortion is almost all third harmonic and is worst at the cold corners, where VC is lowest and the strings are least linear. It is 9.9 dB inside the row at fast_cold, as the design review's -49 dB with ideal buffers foresaw. At 576 kHz the stretch row is met only at slow_hot. The noise reads 4.3 to 4.9 % above the sizing's prediction at every corner, and 35 uV inside the row at fast_hot. The supply current is 86.2 uA at fast_hot with the 1.30 rise, and 96.1 uA with the 1.45 rise, 3.9 uA inside the row. The nominal rejection only shows what is left of the drawn symmetry, because psrr has no mismatch samples, and it moves by up to 0.4 dB from one extraction to the next, whose net order differs. Each output alone rejects the supply by about 72 dB. The area row (74,344 um2 against 40,000 um2) misses until the buffer is folded.

The locked offset row names no corners, and signoff then samples it at typ_cold alone. The plan samples mismatch at both typical corners, so the configuration adds its own row, section_offset_hot, with the same limits at typ_hot.

Each kind of figure has a second calculation in the unit tests:

| Figure | Test | Against |
| --- | --- | --- |
| thd_db | `tests/test_thd_bench.py` | An ideal section with a cubic term on both outputs and a square term on OUTP alone, outside the Sallen-Key loop, through the thd testbench: the harmonics by hand within 0.1 dB at the testbench's step and 0.01 dB at four times finer |
| out_uvrms | `tests/test_noise_bench.py` | Ideal sections of real resistors at 27 C (design review R2): 243.7 uV at C2 = 0.5 pF and 172.3 uV at 1 pF, against 244 and 173 uV, and ngspice's own integral within 0.083 % |
| idd_ua | `tests/test_op_bench.py` | The section's schematic at typ_cold draws 66.137 uA, twice the buffer testbench's 33.068 uA within 0.1 % |
| offset_mv | `tests/test_op_bench.py` | +5 mV in the P buffer of an ideal section reads +5.000 mV and in the N buffer -5.000 mV. Over 30 samples on the schematics at typ_cold, the section's sigma of 2.435 mV is 1.22 times the square root of two times the buffer's 1.414 mV, inside the 0.61 to 1.64 that sampling allows |
| psrr_db | `tests/test_op_bench.py` | An ideal section with a known coupling from VDD into one half, by hand within 0.01 dB |

The post scripts are tested on written waveforms and spectra, with cases just past each row, harmonics in both orders and damaged files, which must fail. One case is a known miss, kept as a strict xfail in `tests/test_op_bench.py`: a section whose OUTN hangs on C1N with no buffer driving it still prints psrr_db (39.5 dB on the ideal deck), because ngspice solves it through its transient operating point with warnings only, and op reads an offset near zero for it. The thd and noise decks report the same VC as the tune deck on the section's schematic at typ_cold, and op reads the same figures at VC of 2.2 and 2.9 V there.

On the extracted section the same 30 samples at typ_cold, run outside signoff in one ngspice process (`setseed`, then `reset`), give signoff's own mean and sigma. The section's sigma there is 1.46 times the square root of two times the buffer's (buffer_op, 1.30 mV at typ_cold). A run of 100 samples the same way gave 2.381 mV against 1.452 mV (1.16 times), with the P buffer's own share at 1.87 mV and the N buffer's at 1.51 mV, a gap whose cause was not found.

| Run on the extracted section, typ_cold, one core | Time |
| --- | --- |
| tune (search of four AC steps, then two common-mode steps) | 5.6 s |
| thd | 9.8 s |
| thd576 | 12.8 s |
| noise | 7.3 s |
| op, one run or one mismatch sample | 3.0 s |
| psrr | 2.0 s |

Each run is the `run.sp` of the sign-off run above, run again by `ngspice -b` alone on one core. The node sets took the tune run from 11.7 to 7.7 s at fast_hot (one run each, before and after). At 64 steps a 9th-harmonic period instead of 16, thd moves by 0.010 dB and thd576 by 0.025 dB at fast_cold, and one more settling period moves either by under 0.001 dB. Noise at 40 points a decade reads 0.12 % above 20 points at fast_hot.

### Planted faults

The section carries three planted faults of its own. Each is judged by the tune testbench at the six corners on the extracted copy.

| Fault | Patch | Entry | Result |
| --- | --- | --- | --- |
| One C1P unit removed | `tests/faults/c1_unit_removed.patch` | c1_unit_removed, q_error | Caught at every corner. The P half's Q error reads -5.2 to -7.3 % |
| Strings' L doubled in schematic and layout | `tests/faults/resistor_l_double.patch` | resistor_l_double, f0_error | Caught at slow_cold and fast_hot (14.97 and 13.20 % at 3.3 V) and at typ_cold (1.02 %), where four steps end 0.87 % short at 3.23 V. typ_hot and slow_hot read no value, because f0 lies below the sweep at 3.3 V. Missed at fast_cold (0.28 % at 2.90 V) |
| Buffer pair's W quartered | `tests/faults/buffer_pair_w.patch` | buffer_pair_w_q, q_error | Caught at slow_cold and slow_hot (5.30 %), missed at the other four (2.70 to 4.09 %) |

The first and last come from the same run as the figures above, and the L-doubled copy from `signoff sim signoff/section4.toml tune` on a copy of commit 8d23a96 with the patch applied. The design review table (R6, R7 and R19) has the figures at every corner. The L-doubled strings are 44 um long, and the section's build script takes Ra past the buffers' left edge and moves the X riser along its trunk to the C1 bus, so that the faulted copy is still drawn clean in DRC and LVS.

## CI time

`.ci/run` installs its system packages, calls `make test` and prints `signoff/pending`. `make test` builds the layouts and netlists, runs the unit tests beside the prototype and the structure check (`make -j2`, because no unit test reads what those two write), and then signs off both configurations. The budget is 60 minutes on two cores, of which the unit tests and the builds may take 5, the primitives 12 and section 4 with its bias 25.

The whole `.ci/run` was timed on 2026-12-21 in a fresh clone of commit 9eb84b7 with an empty HOME, pinned to two cores (`taskset -c 0,1`). It passed in 1826 s. Each part was timed on its own in a second fresh clone of the same commit, pinned to two other cores (`taskset -c 2,3`) while the whole run went on, in the order of the table.

| Part | Time |
| --- | --- |
| Python environment (`make venv`, empty HOME, packages from PyPI) | 39 s |
| Layouts (`make layouts`, 22 cells) | 14 s |
| Netlists (`make netlists`) | 5 s |
| Prototype (`make prototype`, the sizing's kit-model runs and the section's node sets included) | 98 s |
| Unit tests (`make unit`, 806 tests and 2 strict xfails) | 371 s |
| Layout structure check (`make check`, 22 cells) | 37 s |
| Unit tests, prototype and structure check together (`make -j2 unit prototype check`) | 355 s |
| Sign-off of the primitives, faults and mismatch samples included | 417 s |
| Sign-off of section 4 (the section and the buffer at six corners, the section's 60 and the buffer's 60 mismatch samples, and five faults) | 878 s |
| Whole `.ci/run` | 1826 s |

The unit tests and the builds take 413 s with the parallel step, over their 5 minutes. The primitives' sign-off is inside its 12 minutes, and the section's takes 14.6 of the 25 minutes that the section and its bias share. In the section's sign-off in `.ci/run` the rows took 472 s and the five fault copies 386 s of check time, so the bias has about 10 minutes left. The section's run times on one core are in Section 4 above. `make unit` took 340 s at commit 8a389f6 (719 tests), so the new testbenches' tests added about 31 s. Each generator test module draws all its cases in one Magic run, and the structure tests that read only their own line share two runs of the check, one for the cases that must pass and one for those that must fail. Batching cut the unit tests from 423 s to 216 s at commit b541f82, before the limit tests were added (same method, `taskset -c 0,1 make unit` in a fresh clone, against commit 27a774a). Every ngspice run is held to one thread with `set num_threads=1`, because ngspice runs the device models on two threads without it, whatever `OMP_NUM_THREADS` says.

Every deck and script that the tests run is bounded by its own points, sweep steps, bisection steps, samples with fixed seeds or cells, and not by time. The only time limit is a guard of 30 minutes against a hung tool (`tests/guard.py`), which stops the tool and fails the test with the name of the deck or script. With two other CPU-bound loops on the same two cores (`taskset -c 0,1 sh -c 'while :; do :; done'`, twice), `make unit` at commit b541f82 passed all 513 tests and the strict xfail in 344 s.

An earlier run of the unit tests with pytest-xdist and two workers took 993 s, three times the single run, so it is not used.

## Repository

| Folder | Contents |
| --- | --- |
| prototype/ | Bessel sections, Gaussian comparison, the sizing of section 4 and the first-cut buffer |
| lib/nipra/ | One generator procedure per file, and the package index |
| layout/ | Build scripts that call the generators for every size cell, and the buffer's placement and wiring |
| xschem/ | Schematics, symbols and testbenches |
| signoff/ | Configurations, limits copies and the pending list |
| check/ | The layout structure check and its table of cells and pairs |
| tests/ | Unit tests, with inputs written here in tests/cases/ and planted faults in tests/faults/ |
| doc/ | The design review table (`doc/design_review.rst`), the bias rules of section 4 (`doc/section4.rst`) and the sizing page (`doc/sizing.rst`, generated) |
