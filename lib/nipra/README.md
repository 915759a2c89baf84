# Nipra layout primitives

Nipra is a Tcl package of layout generators for the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim). Each primitive is one procedure in its own file, and every device in it is drawn by the PDK's Magic device generators (`magic::gencell_makecell sg13g2::sg13_hv_nmos` and its siblings). The procedures do their own placement, dummies, wiring, rings and port labels. No PDK cell or macro is copied.

## Loading the package

Start Magic with the PDK's technology and put `lib/` on the Tcl path:

```tcl
lappend auto_path /path/to/nipra/lib
package require nipra
nipra::triode_string triode_string_medium w 2.0 l 2.0 units 5
```

The procedure loads (or creates) the named cell, draws into it and saves it as a `.mag` in the current folder. The build scripts under `layout/` then write the GDS.

## Conventions

| Item | Rule |
| --- | --- |
| Grid | Every coordinate is snapped to 5 nm (`nipra::snap`). |
| Origin | The lower left corner of the cell outline (the outer edge of its ring) is at (0, 0). |
| Units | Parameters and coordinates are in um. |
| Ports | Labelled on metal in the top cell and made Magic ports, numbered in the schematic's port order. |
| Local wiring | metal1 |
| Wiring inside a primitive | metal2 and metal3 tracks and risers (the MIM array uses Metal4 to TopMetal2) |
| Routing between primitives | metal4 horizontal, metal5 vertical, over the primitives, as the buffer does, and TopMetal1 over a block whose metal4 and metal5 are taken, as the section does over the buffers |
| Size cells | Named PRIMITIVE_SIZE, for example `triode_string_medium` |
| Rings | A closed p+ substrate ring with contacts and metal1 surrounds NMOS devices and MIM arrays and is the VSS port. The string draws it in hvpsd with hvpsc contacts, the MIM array in psd with psc contacts. |

Each size cell has an xschem schematic and symbol under `xschem/` with the same name and port order.

## Limits

Every generator either draws a case clean in the kit's DRC deck and in LVS, or refuses it with an `error` that starts with its own name and names the parameter and its limit. The rules that several generators share are written once in `util.tcl`.

| Rule | Limit | Kit rule |
| --- | --- | --- |
| Ring width, thick oxide (`hvpsd`, `hvnsd`) | At least 0.32 um, because the thick-oxide layer grows 0.27 um past each side of the ring and must be 0.86 um wide | TGO.f |
| Ring width, thin oxide (`psd`) | At least 0.30 um, a 0.16 um contact with 0.07 um of diffusion on each side | Cnt.a, Cnt.c |
| Contacts at a ring's corners | Magic puts a row's cuts on its own grid, so a row may start right at its end. In a ring narrower than 0.415 um the rows stop further from the corners, so that the last cuts of two rows stay 0.18 um apart. | Cnt.b |
| Room inside a ring | Nothing of the enclosed devices (diffusion, poly, contacts, metal1) may come within 0.25 um of the ring. Wells, metal2 and the layers above may cross it. | M1.e, pSD.j1 |
| Latch-up | Every point of a device's diffusion lies within 20 um of the ring that ties its body | LU.a, LU.b |

The room is measured on the cell as drawn when the ring is placed, after flattening it, so a gate head or a metal1 pad that stands outside the box given to the ring counts. Draw anything that the ring must clear before the ring. The latch-up limit is the rule's wording, any portion of the diffusion within 20 um of a tie, which is stricter for n+ diffusion than the kit deck's LU.b check (a whole diffusion out of reach). No generator adds taps between rows, so a size whose middle rows lie further from the ring is refused.

| Generator | Limit at its floor | Refused just past it |
| --- | --- | --- |
| `triode_string` | `ring` 0.32, `margin` 0.345 (the gates' poly ends 0.095 um below the box that the ring is drawn around), `w` 37.49 with 30 units of l 1.0 and the default margin | `ring` 0.31, `margin` 0.34, `w` 37.50 |
| `diff_pair` | `w` 1.56 at `l` 0.40 (pmos) and 0.45 (nmos), `ring` 0.32, `w` 9.96 for three nmos rows of l 6 | `w` 1.55 (a drain via's metal1 comes within 0.18 um of the gate pad beside it, M1.b), `ring` 0.31, `w` 9.97 |
| `cascode_mirror` | `ring` 0.32 with `space` 0.21, `w` 2.26 for `{ABCCBA CBXXBC ABCCBA}` in pmos with l 8 and a 6/6 cascode | `ring` 0.31, `w` 2.27 |
| `substrate_ring`, `nwell_ring` | `width` 0.32, and a `space` that leaves 0.25 um to the enclosed devices (0.645 um around the 1/0.5 device of the ring size cells with their diffusion as the box) | `width` 0.31, `space` 0.640 around the same device |
| `mim_array` | `ring` 0.30 (thin oxide) | `ring` 0.295 |

`tests/test_generator_limits.py` draws each case above, with the nine cells of a random draw that first showed these limits, refuses those past a limit, and signs off the cells at the limits in one `signoff run --only drc,lvs` on a configuration that it writes. The same run takes rings of 0.32 to 0.41 um around boxes of 5.98, 5.99 and 6.0 um for the corner contacts, and the extreme sizes that the generator tests draw (the least string, pair and mirrors, plain and cascoded, with and without a reference or inner dummies). The test writes each cell's schematic from its parameters. The MIM array's extremes and the rings drawn alone, which hold no device for LVS, are not in that run.

## Primitives

| Procedure | File | Parameters (defaults) |
| --- | --- | --- |
| `triode_string` | triode_string.tcl | `w` 2.0, `l` 2.0 per unit, `units` 5, `gap` 0.40 between diffusions, `margin` 1.00 inside the ring, `ring` 0.50 |
| `mim_array` | mim_array.tcl | `unit_w` 25.8, `unit_l` 25.8, `pattern`, `map`, `dummy` 3.0, `gap` 2.4 between MIM edges, `tracks` (capacitors in map order, then VSS), `sides` (every capacitor `top`), `pitch` 4.0 between tracks, `margin` 1.0, `ring` 0.50 |
| `substrate_ring` | substrate_ring.tcl | `xlo ylo xhi yhi` enclosed box, `width` 0.50, `space` 1.00 from the box, `oxide` thick |
| `nwell_ring` | nwell_ring.tcl | `xlo ylo xhi yhi` enclosed box, `width` 0.50, `space` 1.00 from the box, `well` 0.62 beyond the ring |
| `diff_pair` | diff_pair.tcl | `kind` pmos, `w` 10.0 and `l` 0.5 per finger, `pattern` {ABBA BAAB}, `gap` 0.40 between diffusions, `space` 1.00 inside the ring, `ring` 0.50 |

### triode_string

The string is a row of `units` sg13_hv_nmos devices in series with one dummy at each end. Source and drain of neighbouring devices are joined by metal1 straps, and every gate is contacted at the top and joined by a metal1 bar, which is the VC port. The dummies have gate, source and drain tied to the ring, so LVS drops them. The bodies sit in the substrate, which the ring ties to VSS.

| Port | Layer | Net |
| --- | --- | --- |
| A | metal2 | Drain of the first device |
| B | metal2 | Source of the last device |
| VC | metal1 | Every gate |
| VSS | metal1 | Ring and substrate |

The ring is placed 1.0 um from the devices because the p+ implant of a closer ring reaches the dummies' n+ diffusion (pSD.d) and the thick-oxide gates (pSD.j1). The source-drain straps end about 0.4 um below the gate bar, because a strap and the bar run in parallel for more than 1 um and the wide-metal spacing rule M1.e then asks for 0.22 um.

| Size cell | w (um) | l (um) | Units | Total W/L | Gate area (um2) |
| --- | --- | --- | --- | --- | --- |
| triode_string_small | 1.0 | 2.0 | 5 | 1/10 | 10 |
| triode_string_medium | 2.0 | 2.0 | 5 | 2/10 | 20 |
| triode_string_large | 4.0 | 2.0 | 5 | 4/10 | 40 |
| triode_string_wide | 20.0 | 10.0 | 12 | 20/120 | 2400 |

The generator refuses, with an `error` that starts with `triode_string:`, an option that it does not know or an option without a value, a size that is not a number, a `w` or `l` under 1.0 um, a `units` that is not a whole number of at least 1, a `ring` under 0.32 um, a `margin` under 0.345 um and a `w` whose diffusion lies further than 20 um from the ring.

When the dummies' straps are wider than 5 um (l above 4.32 um), the gap beside each dummy is widened to 0.6 um, because the neighbouring source-drain column then falls under the wide-metal spacing rule M1.f. The three size cells keep the 0.4 um gap. triode_string_wide is signed off in DRC and LVS only, to keep that geometry clean, and has no testbench.

### mim_array

The array is a grid of cap_cmim units from the PDK generator (`magic::gencell_makecell sg13g2::cap_cmim`), placed on a pitch of `unit_w + gap` by `unit_l + gap`. The `pattern` is a list of row strings with the top row first, and each letter in it is a slot. The `map` gives every letter its capacitor, the width of its cell and, if it is shorter than a unit, its length, for example `map {A {C1 25.8} F {C1 25.8 8.14}}`. A cell is centred in its slot, so a fractional cell is simply a narrower or shorter unit. A `.` is a spare unit slot, drawn as a full unit with both plates on VSS, so you can remove a unit from a capacitor without moving anything else.

A ring of narrow dummy units surrounds the array, one per row and column on each side plus the corners. Their Metal5 plates are joined into one band and their TopMetal1 plates into another, and a via stack at each corner ties both bands to a closed p+ substrate ring (psd with psc contacts and metal1). Every dummy therefore has both plates on VSS, so LVS drops it.

Every capacitor has one track in each column, at a fixed offset from the slot centre. The tracks are `pitch` apart and centred on the slot, in the order that `tracks` lists them. Each unit's top plate drops a column of TopVia2 onto a TopMetal2 line on its track, and its bottom plate reaches a Metal4 line on the same track through a Via4 on a short Metal5 tab. The tab is needed because Via4 must stay 0.81 um clear of a MIM, and it points towards the capacitor's side. The lines run out over (or under) the dummy ring to that side, given by `sides`, where a Metal5 bus joins the bottom-plate lines and a TopMetal1 bus joins the top-plate lines of every column. A spare slot is tied to the nearer ring row by a TopMetal2 and a Metal4 line on the VSS track, which is drawn only in that column.

The generator refuses, with an `error` that starts with `mim_array:`, any size that is not a number, a unit or cell outside the PDK generator's limits (2 to 30 um) or wider than `unit_w`, a `unit_l` or `dummy` under 2.3 um, a `gap` under 2.4 um, a `pitch` under 4.0 um, an empty pattern, rows of unequal length, a letter that is not in the map, a cell too narrow to hold its track's TopVia2, a `ring` under 0.30 um, and an option that it does not know or an option without a value.

| Port | Layer | Net |
| --- | --- | --- |
| NAME_T | TopMetal1 | Top plates of capacitor NAME (the cap_cmim PLUS pin) |
| NAME_B | Metal5 | Bottom plates of capacitor NAME |
| VSS | metal1 | Substrate ring, dummy ring and spare slots |

Ports are numbered NAME_T, NAME_B for each capacitor in map order, then VSS. The plate ports sit at the end of their bus, on the capacitor's side. The bottom plate carries the larger parasitic (Metal5 and Metal4 over the substrate), so connect it to the low-impedance node.

Note that the array is routed on Metal4 to TopMetal2 rather than on the metal1 to metal3 of the other primitives, and that its ports are on the plate layers.

The gap of 2.4 um is the smallest that holds a tab. A tab ends 0.6 um beyond the plate, which is itself 0.6 um beyond the MIM, and a further 0.6 um, the wide-metal spacing of M5.f, is kept to the next plate. The pitch of 4.0 um is the TopMetal2 width plus its spacing (TM2.a, TM2.b).

#### Dummy width

The dummy ring is 3.0 um wide. Full-size dummy units add 22.8 um to each side: drawn with `dummy 25.8`, the large cell measures 171.06 by 190.86 um (32,650 um2) against 125.46 by 145.26 um (18,220 um2). The difference is more than a third of the 0.04 mm2 that the whole section may take. What an outer unit needs from its neighbour is the same edge environment as an inner unit, which any width gives: its MIM faces a dummy MIM at the same 2.4 um, its Metal5 plate faces the Metal5 band at 1.2 um and its TopMetal1 plate faces the TopMetal1 band at 2.8 um, exactly as between two inner units. The floor is 2.3 um, set by the TopVia2 that a spare slot's VSS line drops on the ring row (a 1.9 um via region inside a TopMetal1 plate that sits 0.2 um inside the MIM). The width of 3.0 um keeps 0.35 um of margin on each side of that via region. You can widen the ring with the `dummy` option if matching data call for it.

#### Size cells

The unit is 25.8 by 25.8 um (about 1.002 pF). The fraction of C1 is a cell of full width and 24.34 um length (about 0.95 pF), and the half-fraction is 12.17 um long. Both lengths come from the sizing of section 4 (`prototype/sizing.json`, written by `make prototype`) and are kept at the top of `layout/mim_arrays.tcl`. A fraction is drawn short rather than narrow because a narrow cell cannot reach a track 4 um off the slot centre with its TopVia2.

| Size cell | Pattern (top row first) | Letters | tracks | sides |
| --- | --- | --- | --- | --- |
| mim_array_small | `AB` `BA` | A = CA, B = CB, units | CA VSS CB | both top |
| mim_array_medium | `AAA` `fcf` `AAA` | A = C1 unit, f = C1 half-fraction, c = C2 unit | VSS C1 C2 | both top |
| mim_array_large | `BBAA` `AGbB` `BaFA` `AABB` | A = C1P unit, F = C1P fraction, a = C2P unit, B = C1N unit, G = C1N fraction, b = C2N unit | C2P C1P VSS C1N C2N | P bottom, N top |

The centroids below are computed from the drawn MIM areas and slot positions, weighted by area, in slot pitches from the array centre (x to the right, y up).

| Size cell | Capacitor | Cells | MIM area (um2) | Centroid x, y |
| --- | --- | --- | --- | --- |
| mim_array_small | CA | 2 units | 1331.3 | 0, 0 |
| mim_array_small | CB | 2 units | 1331.3 | 0, 0 |
| mim_array_medium | C1 | 6 units, 2 half-fractions | 4203.9 | 0, 0 |
| mim_array_medium | C2 | 1 unit | 665.6 | 0, 0 |
| mim_array_large | C1P | 6 units, 1 fraction | 4203.9 | +0.025, -0.025 |
| mim_array_large | C1N | 6 units, 1 fraction | 4203.9 | -0.025, +0.025 |
| mim_array_large | C2P | 1 unit | 665.6 | -0.5, -0.5 |
| mim_array_large | C2N | 1 unit | 665.6 | +0.5, +0.5 |

The six units of C1P and of C1N each have their centroid at the array centre, and the fractions and the C2 units fill the centre 2 by 2 point-symmetrically. No reflection or rotation of the large pattern maps the P units onto the N units, so the two halves cannot have mirror-image wiring. Both halves follow the same rule instead: one track each at the same distance from the slot centre, the same tab and via on every unit, and buses in the same order on opposite sides.


#### Extracted wiring

`signoff run signoff/primitives.toml`, as `.ci/run` ran it in a clean clone of commit 24ac253 (parasitics "c"), with the fraction of C1 at 24.34 um, gives 107.4 fF of wiring capacitance for mim_array_small, 175.4 fF for mim_array_medium and 410.7 fF for mim_array_large. The couplings of the large cell that load the top plates are listed below, in fF, summed from its extracted netlist (`signoff extract signoff/primitives.toml mim_array_large` on the same layout).

| Between | P half | N half |
| --- | --- | --- |
| C1 top plate and VSS | 32.8 | 33.3 |
| C2 top plate and VSS | 3.4 | 2.8 |
| C1 top plate and bottom plate (parallel to C1) | 14.9 | 14.9 |
| C2 top plate and bottom plate (parallel to C2) | 1.95 | 1.95 |
| C1 top plate and C2 top plate of the same half | 7.0 | 8.8 |
| C1 top plate and C2 top plate of the other half | 6.3 | 2.5 |
| C1P top plate and C1N top plate | 40.3 | 40.3 |

Most of the coupling between the two C1 top plates comes from TopMetal2 lines that cross units of the other half, at about 3 fF for each crossing. In differential operation it loads each C1 top plate with about twice its value, about 81 fF, which is of the order of the strings' own load at X. The sizing corrects for it, with the rest of the section's extracted wiring, through `prototype/extracted.json`.

### substrate_ring and nwell_ring

Each procedure draws a closed ring around a box, which is normally the extent of the enclosed diffusion. The ring's inner edge lies `space` outside the box, the ring is `width` wide, and the procedure returns the ring's outer box. The substrate ring is hvpsd with a row of hvpsc contacts under metal1 (psd and psc with `oxide thin`, for a ring that encloses no device). The n-well ring is hvnsd with hvnsc contacts under metal1, inside an n-well that reaches `well` beyond the ring and covers the whole inside. The caller labels the ring's metal1 as a port.

The procedures refuse, with an `error` that starts with the procedure's name, a box corner or size that is not a number, an empty box, a `width` under 0.32 um (0.30 um for a thin-oxide substrate ring), a `space` under 0.21 um (Act.b) or a space that brings the ring within 0.25 um of what it encloses, a `well` under 0.62 um (NW.e1) and an `oxide` other than thick or thin. An option name that they do not know, or an option without a value, is refused too.

#### Size cells

Each size cell holds one sg13_hv_nmos (substrate ring) or sg13_hv_pmos (n-well ring) of W/L 1/0.5 um from the PDK generator, with its diffusion centred in the box. Source, drain and gate leave on metal2 to the ring's outer edge, where they are labelled, and the ring's metal1 is labelled at its lower left corner.

| Port | Layer | Net |
| --- | --- | --- |
| D | metal2 | Drain, at the right edge |
| G | metal2 | Gate, at the top edge |
| S | metal2 | Source, at the left edge |
| VSS or NW | metal1 | The ring: the substrate tie, or the n-well and so the pmos body |

| Size cell | Box (um) | width (um) | space (um) | Ring outside (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| substrate_ring_small | 1.18 x 1.00 | 0.50 | 1.00 | 4.18 x 4.00 | 21.4 |
| substrate_ring_medium | 1.18 x 1.00 | 1.00 | 1.00 | 5.18 x 5.00 | 31.7 |
| substrate_ring_large | 6.00 x 6.00 | 0.50 | 1.00 | 9.00 x 9.00 | 91.0 |
| nwell_ring_small | 1.18 x 1.00 | 0.50 | 1.00 | 4.18 x 4.00 | 28.4 |
| nwell_ring_medium | 1.18 x 1.00 | 1.00 | 1.00 | 5.18 x 5.00 | 40.1 |
| nwell_ring_large | 6.00 x 6.00 | 0.50 | 1.00 | 9.00 x 9.00 | 104.9 |

The area is the sign-off's figure, which includes the ring's thick-oxide layer or the n-well beyond the ring. The small size is the ring that a single device gets at the procedure's defaults. The medium size doubles the ring's width, which lowers the resistance along the ring's metal1 and diffusion. The large size encloses a 6 by 6 um box, the room for a few devices or a multi-finger device with its dummies, so the device sits about 2.4 um further from the ring.

#### Testbench

`xschem/ring_tb.py` is a command bench. For each cell and corner it reads the extracted netlist, finds the body terminal of the one device, grounds every port, drives 100 uA into the body node and prints the resistance to the ring's port as `body_ohm`. A missing or garbled netlist, a cell with other than one device, and a failed simulation stop it with an error. In the extracted netlist the body lands on a node of its own, joined to the port by the extracted resistance of the ring's metal1, contacts and diffusion, and for the n-well ring the well. The substrate's own spreading resistance is not extracted, so the figure is the ring's share of the tie only.

Each size has one binding row, a body-to-port resistance of at most 50 Ohm, so that 1 mA of body current lifts the body by 50 mV at most, far below the 0.6 V at which the source junction starts to conduct. The figure is the same at every corner, because the extracted resistances do not follow the corner.

These figures come from `signoff run signoff/primitives.toml` on the extracted cells, as `.ci/run` ran it in a clean clone of commit c01f869 (`build/signoff/primitives/spec/values.csv` of that run). Every corner gave the same value.

| Size cell | Body to port (Ohm) |
| --- | --- |
| substrate_ring_small | 8.66 |
| substrate_ring_medium | 8.44 |
| substrate_ring_large | 32.08 |
| nwell_ring_small | 1.17 |
| nwell_ring_medium | 1.08 |
| nwell_ring_large | 0.75 |

`tests/test_ring_bench.py` holds the script to a hand case of 20 Ohm and to a nodal solution of the resistors of two extracted netlists, which it matches within 0.1 %.

### diff_pair

The pair is two matched devices, A and B, split into single-finger sg13_hv_pmos (or, with `kind nmos`, sg13_hv_nmos) devices from the PDK generator. The `pattern` is a list of row strings of A and B with the top row first, for example `{ABBA}` for one row or `{ABBA BAAB}` for two rows cross-coupled, and a dummy is added at each row end. Every row has the same length and both devices have the same number of fingers. The pattern is passed by the build script rather than worked out in the procedure, so any order that you give is drawn as it stands.

Every finger is contacted at both ends of its gate. Each row has two metal2 gate tracks above it and two below, and the order of GA and GB is reversed between the two sides, so every finger reaches one near and one far track and crosses the other gate net once. Three metal2 tracks run over the diffusion of every row, DA above S above DB, and each contact column drops a via on its own net. The source side alternates from finger to finger, so in an ABBA row every drain column faces a drain of the other device and every source column faces a source or a dummy. The tracks of each net are joined by metal3 risers outside the dummies, GA, DA and S on the left and GB, DB and S on the right, at mirrored distances. A and B therefore see the same lengths and crossings whenever each row reads the same from both ends.

The dummies are covered by a metal1 strap from the bottom to the top of the ring, which ties their gate, source and drain to the body net, so LVS drops them. The pmos pair sits in an n-well closed by `nipra::nwell_ring`, and the nmos pair in `nipra::substrate_ring`.

| Port | Layer | Net |
| --- | --- | --- |
| GA | metal3 | Gates of A (left riser) |
| GB | metal3 | Gates of B (right riser) |
| DA | metal3 | Drains of A (left riser) |
| DB | metal3 | Drains of B (right riser) |
| S | metal3 | Shared source (left riser, joined to the right one) |
| NW | metal1 | N-well ring, body of the pmos pair and the dummies (VSS on the substrate ring for `kind nmos`) |

The generator refuses, with an `error` that starts with `diff_pair:`, an unknown option or device kind, a size that is not a number, a `w` under 0.30 um or an `l` under the kit minimum (0.40 um for sg13_hv_pmos, 0.45 um for sg13_hv_nmos), a `w` or `l` that is not a multiple of 0.01 um, a `gap` under 0.40 um, an empty pattern, rows of unequal length, a letter other than A or B, and unequal finger counts. It also refuses a finger narrower than 1.56 um, because the three source and drain tracks with their vias must fit on the contact column with M1.b to the gate pads, a `ring` under 0.32 um and a size whose diffusion lies further than 20 um from the ring. A dummy strap wider than 5 um raises the gap to 0.60 um for the wide-metal spacing rule M1.f.

#### Size cells

| Size cell | Device | Fingers per device, w by l (um) | Schematic | Pattern (top row first) |
| --- | --- | --- | --- | --- |
| diff_pair_small | sg13_hv_pmos | 2, 5 by 1.0 | w=10u l=1u ng=2 | `ABBA` |
| diff_pair_medium | sg13_hv_pmos | 4, 10 by 0.5 | w=40u l=0.5u ng=4 | `ABBA` `BAAB` |
| diff_pair_large | sg13_hv_pmos | 8, 10 by 0.5 | w=80u l=0.5u ng=8 | `ABBAABBA` `BAABBAAB` |
| diff_pair_nmos | sg13_hv_nmos | 4, 5 by 1.0 | w=20u l=1u ng=4 | `ABBA` `BAAB` |

The medium cell is the input pair of the first-cut buffer. Its fingers are placed at these channel centres, in um from the outer corner of the ring.

| Row | y | Dummy | Finger 1 | Finger 2 | Finger 3 | Finger 4 | Dummy |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Top | 20.55 | 3.29 | A 4.87 | B 6.45 | B 8.03 | A 9.61 | 11.19 |
| Bottom | 7.25 | 3.29 | B 4.87 | A 6.45 | A 8.03 | B 9.61 | 11.19 |

Both centroids lie at (7.24, 13.90).

#### Extracted wiring

`signoff run signoff/primitives.toml --only drc,lvs,pex -j 2` at commit bc4cb72 gives these figures (areas include the n-well beyond the ring).

| Size cell | Ring, outer (um) | Area (um2) | Wiring (fF) | DA and DB (fF each) | GA, GB (fF) |
| --- | --- | --- | --- | --- | --- |
| diff_pair_small | 17.48 by 9.50 | 201.05 | 20.79 | 4.15 | 7.01, 6.90 |
| diff_pair_medium | 14.48 by 27.80 | 456.51 | 49.43 | 13.17 | 13.90, 13.90 |
| diff_pair_large | 20.80 by 27.80 | 640.04 | 78.33 | 22.29 | 23.47, 23.47 |

The nmos cell `diff_pair_nmos` was added later. In the sign-off run as `.ci/run` ran it in a clean clone of commit c01f869 its area is 330.49 um2 and its wiring 40.80 fF.

The net totals are summed from the extracted netlists. In the single row of the small cell only A fingers stand beside the dummies, so GA carries 0.11 fF more to NW than GB. The two-row cells cancel this, because the lower row starts with B.

### Cascode mirror

`nipra::cascode_mirror` draws a current mirror of equal single-finger sg13_hv_nmos or sg13_hv_pmos units from the PDK generator. The `pattern` is a list of equal-length row strings, top row first, and a dummy is added at each row end. Each letter is one unit.

| Letter | Unit |
| --- | --- |
| R | Reference |
| X | Inner dummy |
| Any other upper-case letter except D, G, M and S | One unit of the output of that name |

The ratio of an output to the reference is the ratio of their letter counts, so `{ARRB BRRA}` mirrors 2:1:1.

With `wc` above zero every unit has a cascode unit of `wc` by `lc`. The reference is a low-voltage cascode: every bottom gate is on the reference's cascode drain (REF), every cascode gate is on CG, and the node between a bottom unit and its cascode is the M port of its letter (MR for the reference). You must bias CG yourself. With `wc 0` the mirror is plain, and the reference is a diode. A pattern without an R has its bottom gates on port G instead of REF, and a pattern of R alone draws the diode by itself.

The bottom rows follow the pattern. All cascode units stand together in one cascode row above them, at the smallest pitch that their own length allows, centred on the bottom rows and with a dummy at each end. The row reads the same from both ends, so the cascodes of every letter have their centroid at the centre of the cell. The order is derived from the letter counts: one half of each output's cascodes, interleaved, then half of the reference's, then the one letter of odd count, then the same half reversed. The sinks' 1:10:10 gives `ABABABABABRBABABABABA` and the loads' 1:1 gives `AARRRRAA`. Because the bottom units of each letter share a centroid and the cascode area is the same fraction of the bottom area for every letter, each M net keeps one centroid for its bottom and cascode units together. A cascode row that would be wider than the bottom rows widens the cell, and no second cascode row is drawn.

Every bottom row has a metal2 gate track below it and a channel of metal2 tracks above it. A row carries only the tracks of the letters that it holds, and every track is 1.0 um from its neighbours, because at 0.3 um the coupling between neighbours was most of a middle node's or an output's load. In a plain mirror the channel is the drains and REF in the order `DA REF DB` for two outputs, with the source track last, so the next row's gate track faces the source rather than an output (in the follower sink, OUT no longer runs beside bias_n). In a cascoded mirror the channel holds the middle nodes and the source only. The source track stands between the first half's middle nodes (with MR) and the second half's, and the order is reversed in every other row, starting with the top row, so the sinks' rows read `MB S MA`, `MA MR S MB` and `MB S MA` from the top. The two halves therefore never run side by side, each meets the next row's gate track once, and the top row ends on MA, the first track of the cascode channel above it. The rows keep one pitch, set by the longest channel below the top row, and a shorter channel leaves its spare room above its last track, so every letter's centroid stays on the middle row. The source and drain contacts drop straight onto their tracks on metal1, and the gates are contacted at the end away from the channel. The source side alternates from column to column, so every drain column faces a drain or a dummy. The tracks of each net are joined by a metal3 riser outside the dummies. Outputs take the left and the right side in turn at mirrored distances, the reference, MR and the gate on the left, and the source riser stands on both sides. Every long track runs at least from the first output riser on the left to the first on the right, so each output's track runs beside the same neighbours over the same length.

Below the cascode row runs a channel of short tracks, 1.0 um apart: one middle-node track of each letter and then the cascode drain tracks, for example `MA MR MB DA REF DB`. Each runs only over its own contacts in the cascode row. A middle-node track goes on to a metal3 jumper just beyond the row's end, which joins it to the same net's track in the highest bottom row that has one. The reference's drain track goes on to the gate riser. The output drain tracks and the CG track above the row carry their port labels on a short metal3 pad at their left end. The mirror uses metal1 to metal3 only, so metal4 and metal5 stay free above it.

The end dummies of the bottom rows are covered by a metal1 strap from the bottom of the ring, and those of the cascode row by a strap to the top of the ring, which ties them to the body net. A plain mirror's end dummies are strapped from the bottom to the top of the ring. An inner dummy X is strapped onto the source track instead, and LVS drops it because its drain and source are shorted. It has no cascode unit. The pmos mirror sits in `nipra::nwell_ring`, the nmos mirror in `nipra::substrate_ring`.

```tcl
nipra::cascode_mirror cascode_mirror_small kind nmos w 2.0 l 10.0 wc 2.0 lc 1.0 pattern {ARRB BRRA}
```

| Option | Default | Meaning |
| --- | --- | --- |
| `kind` | nmos | nmos or pmos |
| `w`, `l` | 3.0, 20.0 | Bottom unit (um) |
| `wc`, `lc` | 1.0, 1.0 | Cascode unit (um), `wc 0` for a plain mirror |
| `pattern` | `{ABABABA BABRBAB ABABABA}` | Rows of letters, top row first |
| `gap` | 0.40 | Between diffusions (um), raised to 0.60 for a dummy strap wider than 5 um (M1.f) |
| `space` | 1.00 | From the diffusion to the ring (um), which the gate tracks and risers keep at 1.10 um or more |
| `ring` | 0.50 | Ring width (um), at least 0.32 so that the thick-oxide layer over it is 0.86 um wide (TGO.f) |

The ports are numbered in this order, and only those that the mirror has are drawn.

| Port | Layer | Net |
| --- | --- | --- |
| REF | metal3 | Bottom gates and the reference's drain (its cascode drain when cascoded) |
| G | metal3 | Bottom gates, when the pattern has no R |
| MR | metal3 | Between the reference and its cascode |
| D*letter* | metal3 | Drain of each output (its cascode drain when cascoded, labelled on a pad at the left end of its track), in alphabetical order, each followed by its M port |
| M*letter* | metal3 | Between the output's bottom units and their cascodes |
| CG | metal3 | Cascode gates, labelled on a pad at the left end of their track |
| S | metal3 | Every bottom source |
| VSS or NW | metal1 | The substrate ring (nmos) or the n-well ring (pmos), the body of every unit and of the end dummies |

The generator refuses, with an `error` that starts with `cascode_mirror:`, an unknown option or device kind, an option without a value, a size that is not a number, a `w` under 1.0 um or an `l` under the kit minimum (0.45 um for sg13_hv_nmos, 0.40 um for sg13_hv_pmos), a `wc` that is negative or between 0 and 1.0 um, an `lc` under the kit minimum when `wc` is above zero, a size that is not a multiple of 0.01 um, a `gap` under 0.40 um, a `ring` under 0.32 um or a `space` under 0.21 um, a size whose diffusion lies further than 20 um from the ring, an empty pattern, rows of unequal length, a letter that is not allowed, a pattern with neither an R nor an output, and a cascoded pattern in which more than one letter has an odd count (for example `{ARB}`), because its cascode row cannot read the same from both ends. Inner dummies are not counted. `lc` is not read for a plain mirror.

#### Size cells

| Size cell | Use | Device | w/l, wc/lc (um) | Pattern (top row first) | Ports |
| --- | --- | --- | --- | --- | --- |
| cascode_mirror_small | Bias to the two buffers, 2:1:1 | sg13_hv_nmos | 2/10, 2/1 | `ARRB` `BRRA` | REF MR DA MA DB MB CG S VSS |
| cascode_mirror_medium | The buffer's loads, 1:1 | sg13_hv_pmos | 3/20, 2.5/1 | `RAAR` `ARRA` | REF MR DA MA CG S NW |
| cascode_mirror_large | The buffer's folding sinks, 1:10:10 | sg13_hv_nmos | 1.5/10, 1/1 | `ABABABA` `BABRBAB` `ABABABA` | REF MR DA MA DB MB CG S VSS |

In each size cell every output and the reference have one centroid, taken over the bottom and cascode units together and weighted by channel area. `make check` finds the M nets of all three cells 0.000 um apart.

#### Extracted wiring

`signoff run --only drc,lvs,pex` on the three size cells gives these figures, DRC clean and with LVS matched against schematics of the sizes above. The net totals are summed from the extracted netlists, with every capacitor counted on both of its nets.

| Size cell | Area (um2) | Wiring (fF) | DA, DB (fF) | MA, MB (fF) | MR (fF) | REF (fF) | CG (fF) | S (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cascode_mirror_small | 2137.3 | 121.1 | 3.2, 1.9 | 21.8, 22.9 | 26.4 | 55.0 | 6.3 | 23.4 |
| cascode_mirror_medium | 3595.2 | 200.0 | 4.2 | 34.8 | 40.6 | 114.5 | 7.0 | 35.8 |
| cascode_mirror_large | 3585.8 | 238.0 | 9.9, 6.4 | 52.1, 55.3 | 18.4 | 111.7 | 13.7 | 49.2 |

In the buffer the large cell's DB is high_z and the medium cell's DA joins it, so high_z carries about 11 fF of mirror wiring. The middle nodes are still long tracks over every bottom row. In the large cell each is loaded mostly by the substrate and the source track (20.0 and 11.1 fF for MA) and by the gate tracks (7.1 fF to REF for MA, 12.3 fF for MB).

## Placing parts

The build scripts of blocks (`layout/buffer.tcl`, `layout/section4.tcl`) place parts as subcells and wire them with shared procedures of `util.tcl`. The parts' bounding boxes, port stacks and placements are kept in the `nipra` namespace, so a script calls `nipra::parts_clear` once and then `nipra::part_read` for each part.

| Procedure | Does |
| --- | --- |
| `part_read part ?top?` | Reads the part's bounding box (wells included) and where each port's via stack to metal level `top` (4 unless given) starts |
| `place part x y ?orient?` | Places the part with the lower left corner of its bounding box at x, y, mirrored left to right (`h`) or top to bottom (`v`) |
| `extent`, `width`, `height`, `top`, `right` | The placed part's box and its sides |
| `local part port ?orient?` | A port relative to the part's lower left corner, before the part is placed |
| `spot part port` | A placed part's port in the parent, without drawing |
| `highest`, `lowest` | The highest port below a height, the lowest above one |
| `pin net part port` | Stacks vias from the port to metal4 and returns the point |
| `trunk net y width points` | Joins points on a metal4 trunk, dropping from each on metal5 |
| `spine net x width points` | Joins points on a metal5 spine, reaching each on metal4 |
| `tag name x y layer` | Labels a net (not a port) |
| `joint x y` | A 3 by 3 via4 array where a supply trunk meets its spine |

Every wire goes through `nipra::wire`, which refuses two nets closer than 0.30 um on one layer among the wires painted since `nipra::wires_clear`.

A part placed more than once takes an instance name as the fifth argument of `place` (`nipra::place buffer 0 0 v buf_p`), and the procedures that take a placed part then take that name. A part read from GDS has labels but no ports, so `part_read` takes the names of the labels to use. Where a block routes over its parts, it looks at what each part holds there:

| Procedure | Does |
| --- | --- |
| `part_types name layer x0 y0 x1 y1` | The paint of one metal level (with the vias that carry it) that a placed part holds in a box of the parent, from a flat copy of the part made once |
| `keep_clear name layer x0 y0 x1 y1 space why` | Stops the script when a box comes within space of the part's own metal on that level |
| `end_of`, `span` | Where the part's metal on one level ends along a line, sampled every 0.2 um (under the 0.21 um spacing of metal4 and above) and narrowed to the grid |
| `covers name layer x0 y0 x1 y1` | Whether the part's metal covers a box, for a via that lands on it |
| `lift net name port` | Takes a port from its stack on metal4 up to TopMetal1, on the spot or along a metal4 stub to the nearest spot where the part has no metal5 within 0.52 um of the TopVia1 |
| `via5_um net x y`, `top_wire net x0 y0 x1 y1` | A TopVia1 (0.62 um of metal5 around the 0.42 um cut) and a TopMetal1 wire, at least 1.64 um wide and 1.64 um from another net's, under the same guard as `wire` |

## Buffer

`layout/buffer.tcl` draws the section 4 buffer (cell `buffer`) from the library. It is the folded cascode with the follower of `prototype/buffer_first_cut.spice`, and every part is drawn by a procedure into a cell of its own, which the script places in `buffer` and wires on metal4 and metal5. `make layouts` writes `build/gds/buffer.gds`.

| Cell | Procedure | Parameters |
| --- | --- | --- |
| buffer_pair | diff_pair | pmos, w 10, l 0.5, `ABBA` `BAAB` |
| buffer_sinks | cascode_mirror | nmos, w 1.5, l 10, wc 1, lc 1, `ABABABA` `BABRBAB` `ABABABA` |
| buffer_loads | cascode_mirror | pmos, w 3, l 20, wc 2.5, lc 1, `RAAR` `ARRA` |
| buffer_bias | cascode_mirror | pmos, w 1, l 20, plain, `TTTTTT` `TNRXCT` `TTTTTT` |
| buffer_follower_sink | cascode_mirror | nmos, w 1.5, l 10, plain, `FFFFF` `FFEFF` |
| buffer_cas_p | cascode_mirror | pmos, w 1, l 16, plain, `R` |
| buffer_follower | triode_string | w 20, l 1, units 1 |
| buffer_comp | triode_string | w 6, l 3, units 1 |
| buffer_cas_n_top | triode_string | w 2.5, l 1, units 1 |
| buffer_cas_n_bottom | triode_string | w 4, l 2, units 1 |

In the bias mirror T is the tail, N the feed of bias_n and C the feed of cas_n. In the follower sink F is the follower's sink and E the feed of cas_p.

### Floor plan

The parts stand in four rows. Every position is derived from the parts' extents and port labels, so a part that changes size moves its neighbours and its tracks with it, and the script stops when a track or a part no longer fits.

The folding sinks are the bottom row, mirrored left to right so that their drain and cascode-gate pads lie right of the middle of their top edge. The pair stands above them, also mirrored, and is centred between the sinks' MA and MB risers, so fold_in and fold_fb run alike to the two ends of the sinks. The loads are placed so that their high_z pad (DA) stands straight above the sinks' high_z pad (DB). The follower sits between the pair and that column and the compensation device right of it. The follower sink keeps two rows of five units and stands right of the compensation device, mirrored so that its OUT riser faces the follower, with the cas_p diode above it. The cas_n diodes take the left end of the second row. Positions are the lower left corners of the parts' bounding boxes (wells included) in the cell, in um.

| Part | x | y | Width | Height |
| --- | --- | --- | --- | --- |
| buffer_sinks (mirrored) | 0.00 | 0.00 | 108.32 | 32.40 |
| buffer_cas_n_bottom | 0.00 | 34.40 | 11.84 | 7.51 |
| buffer_cas_n_top | 13.84 | 34.40 | 8.84 | 6.01 |
| buffer_pair (mirrored) | 46.30 | 34.40 | 15.72 | 29.04 |
| buffer_follower | 63.02 | 34.40 | 8.84 | 23.51 |
| buffer_comp | 73.44 | 34.40 | 14.84 | 9.51 |
| buffer_follower_sink (mirrored) | 90.28 | 34.40 | 84.36 | 12.20 |
| buffer_cas_p (mirrored) | 117.56 | 48.60 | 57.08 | 6.49 |
| buffer_loads | 12.80 | 65.44 | 135.72 | 26.49 |
| buffer_bias | 0.00 | 93.93 | 178.28 | 23.59 |

The cell spans 180.58 by 117.52 um, from x = -2.30 um, where the VDD spine runs beside the parts. The bias mirror sets the width, and the space right of the sinks is left empty.

### Wiring

Each part's ports are found from their labels in Magic and reached by a via stack from the label's layer up to metal4. A stack that lands on a via of the part goes on from the metal above it, and the script stops with an error when the part has its own metal within 0.35 um of a level that the stack passes. The parts use metal1 to metal3 only, so the buffer's own wiring is on metal4 (horizontal) and metal5 (vertical), 0.30 um wide, and crosses the parts freely. `nipra::wire` stops the script when two nets' wires on one layer come closer than 0.30 um.

| Where | Metal4 trunks, bottom to top |
| --- | --- |
| Over the sinks and right of them | bias_n (from the sinks' REF riser to the right), fold_in and fold_fb (one track, either side of the pair), VSS trunk (2 um), cas_n |
| Over the cas_n diodes | cas_n_low |
| Below the loads | FB from the pair's GB pad, then OUT from the follower to the follower sink, on one track |
| Over the loads | mirror (at the loads' reference), VDD trunk (2 um, on to the cas_p diode), the cas_p pad's run to the right |
| Between the loads and the bias mirror | tail |
| Over the bias mirror | VDD trunk (2 um) |

high_z runs on one metal5 column from the sinks' DB pad to the loads' DA pad, and the follower and the compensation device reach it on short metal4 stubs. bias_n stays at the right end, where the sinks' REF riser, the follower sink's gate riser and the bias mirror's N riser stand, away from OUT and tail. cas_p runs on a metal5 spine at the follower sink's E riser, which takes the cas_p diode and the loads' cas_p pad. That pad is taken right over the top of the loads, to keep cas_p from running beside the high_z column. tail runs in the 2 um gap between the loads and the bias mirror, where no track of a part lies under it. The two VDD trunks are joined by a 2 um metal5 spine left of the parts. The pair's n-well goes to tail, every pmos mirror's n-well and source to VDD, and every nmos ring to VSS.

| Port | Layer | Where |
| --- | --- | --- |
| IN | metal4 | Over the pair's GA riser |
| OUT | metal4 | On the OUT track below the loads |
| FB | metal4 | On its own piece of the OUT track, which ends 1 um short of OUT |
| IBIAS | metal5 | At the top edge, above the bias mirror's REF riser |
| VDD | metal4 | On the trunk over the bias mirror |
| VSS | metal4 | On the trunk over the sinks |

The internal nets of the first cut (tail, fold_in, fold_fb, mirror, high_z, load_in, load_fb, bias_n, bias_n_low, cas_n, cas_n_low, cas_p) are labelled on their metal4 or metal5 wires, so that you can probe them in the extracted netlist and the structure check can find them.

### Sign-off figures

These figures come from `signoff run signoff/section4.toml` in a working copy of commit 67afd75, against the netlist of `xschem/buffer.sch` and with the rc parasitics.

| Figure | Value |
| --- | --- |
| DRC (kit KLayout deck) | No violation |
| LVS | 23 devices and 6 ports match |
| Area | 21,271 um2 |
| Wiring capacitance | 921.3 fF |

The net totals below are summed from the extracted netlist, with every capacitor counted on each of its two nets, the parts' own wiring included. The earlier figures are those of the layout on the 3/20 sinks, with the plain mirrors' tracks at 0.6 um.

| Net | Earlier (fF) | Now (fF) | Largest share now |
| --- | --- | --- | --- |
| high_z | 23.0 | 22.8 | 9.3 to VSS |
| fold_in | 121.5 | 75.6 | 38.2 to VSS, 9.5 to fold_fb, 8.2 to bias_n |
| fold_fb | 118.3 | 76.7 | 38.1 to VSS, 13.0 to bias_n, 9.5 to fold_in |
| mirror | 134.0 | 136.6 | 107.3 to VDD |
| OUT | 167.9 | 47.7 | 23.0 to VSS, 6.7 to tail |
| tail | 216.1 | 105.5 | 39.3 to VDD, 23.4 to IBIAS, 8.4 to cas_n |
| bias_n | | 205.9 | 150.1 to VSS, 17.2 to VDD |
| cas_p | | 46.9 | 27.7 to VDD, 9.7 to VSS |

The OUT row is the old OUT net, before FB was cut from it. In the extracted cell of commit ec873e9 (`signoff extract signoff/section4.toml buffer`, summed the same way) OUT carries 32.3 fF (21.5 fF to VSS, 3.7 fF to cas_p) and FB 15.4 fF (6.7 fF to tail, 4.0 fF to IN, 2.7 fF to fold_fb), and the two couple by 0.015 fF across the gap.

The sizing counts about 113 fF on high_z, and the wiring adds 23 fF to it. Most of the folding nodes' wiring lies inside the sinks, which are drawn as cascode_mirror_large (52.1 and 55.3 fF on MA and MB above). A flat capacitance-only extraction of the pair alone in Magic puts 6.7 fF on each of its drains, and the buffer's own wiring adds the rest, roughly 15 fF. Two trials on the previous row order of the sinks are not kept: moving the folding trunks into the gap above the sinks changed them by at most 1.3 fF, and spacing the sinks' tracks 1.5 um apart took at most 2.7 fF off them for 12 um more height. Note that the folding nodes still couple to each other by 9.5 fF, and to bias_n by 8.2 and 13.0 fF, mostly through the gate tracks of the sinks.

`signoff sim signoff/section4.toml buffer --corner typ_cold --samples 0` on this layout gives a loop bandwidth of 31.53 MHz and a phase margin of 64.72 degrees, against 26.3 MHz and 59.3 degrees on the earlier layout.

The structure check puts the centroids of IN and FB, of fold_in and fold_fb, and of load_in and load_fb 0.000 um apart.

## Section 4

`layout/section4.tcl` draws the section (cell `section4`) from signed-off cells and one generator call, and `make layouts` writes `build/gds/section4.gds`. Nothing in it is redrawn by hand.

| Instance | Cell | How |
| --- | --- | --- |
| buf_p, buf_n | buffer | Read from `build/gds/buffer.gds` with `gds readonly true`, so that Magic writes the signed-off GDS of the cell and its parts unchanged |
| mim_array_large_0 | mim_array_large | Read from `build/gds/mim_array_large.gds` the same way |
| ra_p, rb_p, ra_n, rb_n | section4_string | `nipra::triode_string section4_string w 2.0 l 2.0 units 5`, the sizing's string (`prototype/sizing.json`, "string") |

### Floor plan

The array's P buses leave its bottom edge and its N buses its top edge, so the symmetry axis is horizontal, through the array. The P buffer stands below, mirrored top to bottom, and the N buffer above is its mirror image. Mirrored that way, each buffer turns its folding sinks to the array, so IN (36 um from the sinks' edge of the buffer) and OUT (61 um) are as near the array as the buffer allows, and VDD, the bias mirror and IBIAS lie on the section's outer edges, where the bias cell will meet them. The array's centre stands over the point where IN leaves the buffers for TopMetal1, because the array is point-symmetric: C2P_T lies 22.1 um left of its centre and C2N_T 22.1 um right of it, so YP and YN run the same length. Each half's strings stand in a row between its buffer and the array, Rb with its B end under IN's drop and Ra left of it.

| Part | x | y | Width | Height |
| --- | --- | --- | --- | --- |
| buf_p (mirrored top to bottom) | 0.00 | 0.00 | 180.58 | 117.65 |
| ra_p | 18.56 | 119.65 | 24.16 | 5.50 |
| rb_p | 44.72 | 119.65 | 24.16 | 5.50 |
| mim_array_large_0 | 1.32 | 127.36 | 125.66 | 145.46 |
| ra_n (mirrored top to bottom) | 18.56 | 275.01 | 24.16 | 5.50 |
| rb_n (mirrored top to bottom) | 44.72 | 275.01 | 24.16 | 5.50 |
| buf_n | 0.00 | 282.52 | 180.58 | 117.65 |

The cell spans 185.78 by 400.17 um (74,344 um2), from x = -5.20 um, where the VSS spine runs outside the buffers. Each channel between a buffer and the array is 9.7 um high. The buffers set the width, and the 51 um right of the VC spine are empty.

### Wiring

The buffer uses metal4 and metal5 all over, so IN and OUT leave each buffer on TopMetal1, which none of the parts has under these routes (`lift` and `keep_clear` check it). In the channel the section routes on metal4 (horizontal) and metal5 (vertical), and reaches the array's plates from outside the dummy ring. Every route of the N half is the mirror image of the P half's, except where it meets the array's buses.

| Net | Route (each half) |
| --- | --- |
| Y | TopMetal1 from IN (moved 1.25 um along its metal4 to clear the buffer's metal5) to a TopVia1 1.2 um outside the buffer, metal5 past Rb's B end to a metal4 trunk above the strings, and metal5 to a TopVia1 in the C2 top plate's pad, at the pad's end nearer the array's centre |
| X | A metal4 trunk from Ra's B end to Rb's A end, and metal5 from Ra's B end to a TopVia1 in the C1 top plates' bus |
| OUT | A metal4 piece that closes the buffer's 1 um gap between FB and OUT (labelled OUTP or OUTN), TopMetal1 from OUT to a TopVia1 outside the buffer, and metal5 into the C1 bottom plates' bus |
| C2 bottom plate | Metal5 from the pad's end away from the centre to a via stack on the array's ring |
| VC | A metal4 trunk over both strings' gate bars to a metal5 spine 2 um right of the array |
| VSS | Metal4 from the buffer's VSS trunk, the strings' rings and the array's ring corner to a 2 um metal5 spine 3.2 to 5.2 um left of the buffers |
| VDD | Metal4 from the buffer's bias VDD trunk to a 2 um metal5 spine 0.6 to 2.6 um left of the buffers |
| IBIAS | The buffer's own metal5 at its outer edge |

| Port | Layer | Where |
| --- | --- | --- |
| INP, INN | metal4 | Ra's A end |
| OUTP, OUTN | metal4 | On the piece that closes the FB gap |
| VC | metal5 | Middle of the VC spine |
| IBIAS_P, IBIAS_N | metal5 | The buffer's IBIAS end, at the section's bottom and top edges |
| VDD, VSS | metal5 | Middle of their spines |

XP and XN are labelled on the X trunks and YP and YN on the Y trunks, so that benches can probe X and Y in the extracted netlist and the structure check can name each buffer's pair (YP/OUTP and YN/OUTN, 0.000 um apart).

### Sign-off figures

`signoff run signoff/section4.toml --only drc,lvs,pex` gives no DRC violation, 72 devices and 9 ports matched in LVS and 2361.0 fF of wiring in the rc extraction: twice the buffer's 921.3 fF, 410.7 fF of the array's own lines and buses, and 107.7 fF of the strings and the section's routing. Drawing the section takes about 5 s in Magic.

The net totals below are summed from `signoff extract signoff/section4.toml section4`, with every capacitor counted on each of its two nets, against the extracted array (`signoff extract signoff/primitives.toml mim_array_large`) and buffer alone. They are those of the array with the 24.34 um fraction of C1, as committed.

| Net | Section (fF) | Array alone (fF) | Buffer alone (fF) | The section's own routing (fF) |
| --- | --- | --- | --- | --- |
| XP | 106.84 | 103.29 (C1P_T) | | 3.55 |
| XN | 105.24 | 101.68 (C1N_T) | | 3.56 |
| YP | 38.07 | 15.46 (C2P_T) | 14.34 (IN) | 8.26 |
| YN | 43.11 | 20.47 (C2N_T) | 14.34 (IN) | 8.29 |
| OUTP | 205.53 | 149.10 (C1P_B) | 47.68 (OUT and FB) | 8.75 |
| OUTN | 200.97 | 144.49 (C1N_B) | 47.68 (OUT and FB) | 8.80 |

XP and XN couple by 40.28 fF and OUTP and OUTN by 41.22 fF, as much as the array alone gives between its C1P and C1N plates, so the section's routing adds nothing to either. The section's routing adds the same to both halves within 0.05 fF. YN carries 5.0 fF more than YP, and all of it is the array's: C2N_T couples 8.77 fF to C1N_T and 6.31 fF to C1P_T, against 6.97 and 2.48 fF for C2P_T, because the pattern has no symmetry that maps the P units onto the N units.
