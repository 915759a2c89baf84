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
| Routing between primitives | metal2 vertical, metal3 horizontal |
| Size cells | Named PRIMITIVE_SIZE, for example `triode_string_medium` |
| Rings | A closed p+ substrate ring (hvpsd with hvpsc contacts and metal1) surrounds NMOS devices and is the VSS port. |

Each size cell has an xschem schematic and symbol under `xschem/` with the same name and port order.

## Primitives

| Procedure | File | Parameters (defaults) |
| --- | --- | --- |
| `triode_string` | triode_string.tcl | `w` 2.0, `l` 2.0 per unit, `units` 5, `gap` 0.40 between diffusions, `margin` 1.00 inside the ring, `ring` 0.50 |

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
