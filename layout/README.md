# fukrel_core layout

This folder builds the layout of `fukrel_core` (sky130A) from source. You never
edit a GDS by hand: you change the sizing file or the two scripts and rebuild.

## Building it

    make layout          # from the repository's root

That runs two steps (the `build/gds/fukrel_core.gds` target of the Makefile):

1. `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl`
   reads `sizing/fukrel_core.toml` and draws each distinct unit device with the
   kit's own generators (`sky130::<model>_draw`), one cell per file in
   `build/devices/`:

   | cell | from | what |
   |---|---|---|
   | `fukrel_nunit` | `[nmos_unit]` | MN1, MN2, MA and their dummies, one finger, no ring |
   | `fukrel_punit` | `[pmos_unit]` | MP1, MP2, MP3 and their dummies |
   | `fukrel_sunit` | `[series_unit]` | MS1, MS2 and their dummies |
   | `fukrel_mcunit` | `[compensation]` | each MC_i |
   | `fukrel_mpu` | `[startup_pullup]` | MPU1, MPU2 |
   | `fukrel_mnc` | `[startup_cutoff]` | MNC: `nf` fingers of `w/nf` each, with the generator's p-tap ring |
   | `fukrel_msu` | `[startup]` | MSU (thick oxide), with the generator's MV p-tap ring |
   | `fukrel_res` | `[resistor]` | `segments + dummies` res_xhigh_po stripes side by side, with the generator's p-tap ring |

   The units have gate contacts on top only and full source/drain contacts up
   to met1. A failure stops `make` (exit 1) and leaves no stale unit behind.

2. `$PYTHON_EXE layout/fukrel_core.py` (KLayout's Python module) reads those
   cells, places them, draws the rings and the wiring, labels the ports and
   writes `build/gds/fukrel_core.gds`. It prints the arrangement it used and
   the bounding box. The unit cells stay as subcells of `fukrel_core`.

Unit counts and dummy counts come from `[units]`; the script stops with a
message if they do not fit the arrangement below (for instance an odd number
of NMOS units for three rows, or a dummy count other than one at each end of
each row). Nothing else needs changing when a `w` or `l` changes: pitches,
row spacings and ring sizes are worked out from the generated cells.

## Checking it

    signoff run signoff/fukrel_iref.toml --only drc,lvs,pex -v
    signoff extract signoff/fukrel_iref.toml fukrel_core     # quick match, writes build/extracted/

LVS compares against `build/netlist/fukrel_core.spice` (the xschem netlist,
`make netlist`).

## Arrangement (bottom to top, about 49 x 72 um)

- **NMOS block** (bottom): one p-tap ring (tap, li, met1 all round) tied to
  VSS, holding
  - the matched array, three rows with a dummy (all terminals on VSS) at each end:

        DN N2 MA N2 N2 N2 MA N2 DN
        DN N2 N2 N2 N1 N2 N2 N2 DN
        DN N2 MA N2 N2 N2 MA N2 DN

    every unit in the same orientation (drain on the left stripe);
  - a p-tap strip across the ring (latch-up rule LU.2);
  - the four compensation capacitors MC_0..3 in a row below, each turned by 90
    degrees.
- **n-well block** (top left): one n-well with an n-tap ring tied to VDD, holding
  - the PMOS matched array `DP P2 P3 P2 DP / DP P3 P1 P3 DP / DP P2 P3 P2 DP`;
  - an n-tap strip right of it (latch-up rule LU.3);
  - the series row `DS S2 S2 S1 S2 S2 DS` beside the top PMOS row;
  - MPU1 and MPU2, turned by 90 degrees, below the series row.
- **Right column** (top right, outside the n-well): MNC in its own p-tap ring,
  MSU (thick oxide, MV ring, more than the kit's spacing from the n-well and
  the thin devices), and the resistor: `dummy R1 R2 dummy`, R1 and R2 chained
  at their lower ends (net rm), the dummies with both ends on VSS. All three
  rings are tied to VSS, which a met1 line beside the n-well joins to the NMOS
  ring.

## Wiring

- Terminals are the generators' met1: vertical source/drain stripes and a gate
  pad above each unit.
- Every horizontal wire is a met2 track: source/drain tracks run over each
  row's diffusion, gate tracks over the gate pads (a second gate net of a row
  is reached through a short met1 stub). Vias are placed only where a
  terminal's net is the track's.
- Every vertical wire is met1: the bus at the left edge (`ns`, `xd`, `NG`,
  `PG`, in that order from the outside), the `ps1`/`ps2` lines between the PMOS
  array and the series row, and the VSS line of the right column.
- Dummy gates are bridged to both stripes in met1; their stripes go to the
  ring net through the tracks.
- Only li1, met1 and met2 are used. The script refuses to draw two met2 tracks
  of different nets too close together.

## Ports

`VDD` (n-tap ring, top), `VSS` (NMOS ring, bottom), `PG` and `NG` (their bus
lines) are met1 labels with pin shapes in the top cell.
