# fukrel_core layout

The layout of `fukrel_core` (sky130A) is built entirely from source. It is about 49 x 72 um and contains three parts. The NMOS block is placed at the bottom, the n-well block above it on the left, and a column of start-up devices and the resistor on the right. All sizes, unit counts and dummy counts come from `sizing/fukrel_core.toml`. You do not edit the GDS by hand. Instead, you change the sizing file or the two scripts and rebuild.

## NMOS block

One p-tap ring tied to VSS encloses the block. It has tap, li and met1 all round. The matched array inside has three rows with a dummy at each end:

    DN N2 MA N2 N2 N2 MA N2 DN
    DN N2 N2 N2 N1 N2 N2 N2 DN
    DN N2 MA N2 N2 N2 MA N2 DN

MN1 is placed at the centre and the MA units at point-symmetric places around it. All units have the same orientation, with the drain on the left stripe, and all terminals of a dummy are on VSS. The four compensation capacitors (MC_0 to MC_3) form a row below the array, each turned by 90 degrees. A p-tap strip runs across the ring between the capacitors and the array to meet the latch-up rule LU.2.

## n-well block

One n-well with an n-tap ring tied to VDD holds the PMOS devices. The matched PMOS array has three rows:

    DP P2 P3 P2 DP
    DP P3 P1 P3 DP
    DP P2 P3 P2 DP

An n-tap strip to the right of the array meets the latch-up rule LU.3. The series row `DS S2 S2 S1 S2 S2 DS` is placed beside the top PMOS row. The start-up pull-ups MPU1 and MPU2 are turned by a quarter turn and placed below the series row.

## Right column

The right column lies outside the n-well and holds three devices, each in the p-tap ring drawn by its generator. MNC is at the bottom. MSU is a thick-oxide device with an MV ring and is kept farther from the n-well and the thin devices than the kit's spacing. The resistor is at the top, arranged as `dummy R1 R2 dummy`. R1 and R2 are chained at their lower ends (net rm), and both ends of each dummy are on VSS. All three rings are tied to VSS, and a met1 line beside the n-well joins them to the NMOS ring.

## Wiring

The terminals are the met1 shapes drawn by the generators, which are vertical source/drain stripes and a gate pad above each unit. Only li1, met1 and met2 are used.

| Direction | Layer | Use |
|---|---|---|
| Horizontal | met2 | Source/drain tracks over the diffusion of each row, gate tracks over the gate pads |
| Vertical | met1 | Bus at the left edge, `ps1` and `ps2` lines, VSS line of the right column |

The bus at the left edge carries `ns`, `xd`, `NG` and `PG`, in that order from the outside. The `ps1` and `ps2` lines run between the PMOS array and the series row. When a row has a second gate net, its track is reached through a short met1 stub. A via is placed only where the net of a terminal is the net of the track. Dummy gates are bridged to both stripes in met1, and the stripes reach the ring net through the tracks. The script refuses to draw two met2 tracks of different nets too close together.

## Ports

Each port is a met1 label with a pin shape in the top cell.

| Port | Placed on |
|---|---|
| `VDD` | n-tap ring, top side |
| `VSS` | NMOS ring, bottom side |
| `PG` | its bus line |
| `NG` | its bus line |

## Building the layout

Run the following from the root of the repository:

    make layout

This target (`build/gds/fukrel_core.gds` in the Makefile) runs two steps.

First, Magic runs `layout/devices.tcl` with the kit's magicrc (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`). The script reads `sizing/fukrel_core.toml` and draws each distinct unit device with its generator from the kit (`sky130::<model>_draw`). Each unit is written as a cell of its own to a file in `build/devices/`.

| Cell | Sizing section | Used for |
|---|---|---|
| `fukrel_nunit` | `[nmos_unit]` | MN1, MN2, MA and their dummies, one finger, no ring |
| `fukrel_punit` | `[pmos_unit]` | MP1, MP2, MP3 and their dummies |
| `fukrel_sunit` | `[series_unit]` | MS1, MS2 and their dummies |
| `fukrel_mcunit` | `[compensation]` | Each MC_i |
| `fukrel_mpu` | `[startup_pullup]` | MPU1, MPU2 |
| `fukrel_mnc` | `[startup_cutoff]` | MNC, `nf` fingers of `w/nf` each, in the p-tap ring of the generator |
| `fukrel_msu` | `[startup]` | MSU (thick oxide), in the MV p-tap ring of the generator |
| `fukrel_res` | `[resistor]` | `segments + dummies` res_xhigh_po stripes side by side, in the p-tap ring of the generator |

The units have gate contacts on top only and full source/drain contacts up to met1. The script deletes the old unit files before it starts. If it fails, it exits with status 1, which stops `make`, and no unit from an earlier run is left behind.

Second, `$PYTHON_EXE layout/fukrel_core.py` runs with the KLayout Python module. It reads the unit cells, places them, draws the rings and the wiring, labels the ports and writes `build/gds/fukrel_core.gds`. The unit cells stay as subcells of `fukrel_core`. The script prints the rows it used and the size of the bounding box.

The unit counts and dummy counts come from `[units]`. The script stops with a message if they do not fit the arrangement, for instance when the NMOS units cannot be split into three rows or when the dummy count is not one at each end of each row. When you change a `w` or an `l`, nothing else needs changing, because the pitches, row spacings and ring sizes are worked out from the generated cells.

## Checking the layout

You can run DRC, LVS and extraction on the cell with the sign-off tool:

    signoff run signoff/fukrel_iref.toml --only drc,lvs,pex -v

LVS compares the layout against `build/netlist/fukrel_core.spice`, which is the xschem netlist written by `make netlist`. For a quick match alone, run the following, which writes the extracted netlist to `build/extracted/`:

    signoff extract signoff/fukrel_iref.toml fukrel_core

# fukrel_geometry test cell

`fukrel_geometry` holds one device of every kind of candidate of the sizing tool, so that the AD, AS, PD and PS that `fukrel/geometry.py` computes can be compared with what Magic extracts from a drawn layout. The 42 devices are listed in `fukrel/testcell.py`. They cover nfet_01v8_lvt and pfet_01v8_lvt with 1, 2, 4 and 7 fingers, shared and split drains, and diffusion extensions of 0, 0.25 and 0.5 um. The cell is about 41.6 x 31.2 um. The NMOS devices are placed at the bottom in a p-tap ring, and the PMOS devices above them in one n-well with an n-tap ring. Each block is filled row by row in the order of the test cell, up to 40 um a row, and a tap strip runs between neighbouring rows.

A device name gives its kind. For example, `MN4SHE25` is an nfet with 4 fingers, shared drains and an extension of 0.25 um, and `MP7SPE50` is a pfet with 7 split fingers and an extension of 0.5 um.

## Devices

A device with shared drains is drawn by the kit's generator with all its fingers, using the options of the project's units (`guard 0`, `topc 1`, `botc 0`, `full_metal 1`). A device with split drains is drawn as one finger, which is placed nf times with 0.5 um of field between the diffusions. The generator's own split option (`doverlap 0`) is not used, because its fingers are too close together to take an extension.

The extension is painted as extra diffusion at both ends of every diffusion, so for split drains at both ends of every finger. The contacts and stripes stay where the generator put them. The nsdm or psdm implant and the lvtn marker are drawn as one rectangle over each row, and the n-well covers the whole PMOS block.

## Wiring and ports

Every device has its own three ports, so that the extracted fingers can be grouped by their nets. The drain and source stripes are joined by two met2 tracks over the diffusion, with a via1 on each stripe of the track's net. The gate pads are joined by a met1 bar. The roles follow the generator: the drain is on the left of the first finger and every next finger is mirrored. With shared drains an even nf therefore has a drain at both ends, and an odd nf has the drain on the left and the source on the right. With split drains every odd finger has its drain on the right.

| Port | Placed on |
|---|---|
| `D_<name>` | drain track of the device, met2 |
| `G_<name>` | gate bar of the device, met1 |
| `S_<name>` | source track of the device, met2 |
| `VSS` | p-tap ring, bottom side, met1 |
| `VNW` | n-tap ring, top side, met1 |

For LVS the ports are taken in this order: `D_<name> G_<name> S_<name>` of every device in the order of `fukrel/testcell.py`, then `VSS` and `VNW`. The schematic `xschem/fukrel_geometry.sch` is written by `fukrel testcell` from the geometry model, with one device of the total width and nf per candidate and the computed AD, AS, PD, PS, sa and sb on it.

## Building the cell

Run the following from the root of the repository:

    make build/gds/fukrel_geometry.gds

This target is also part of `make layout` and takes about 2 s. First, Magic runs `layout/geometry_devices.tcl`, which reads the device list from `fukrel/testcell.py` through `$PYTHON_EXE` and writes each device to `build/geometry_cell/devices/`. Second, `$PYTHON_EXE layout/fukrel_geometry.py` places the devices, paints the extensions, draws the rings and wiring, labels the ports and writes `build/gds/fukrel_geometry.gds`.

The written cell is flat, because Magic's hierarchical extraction gives wrong areas and perimeters where a diffusion is painted partly in a device cell and partly in the cell above it.

## Checking the cell

The sign-off bench `benches/geometry.py` sums the extracted fingers of every device by its port nets and compares AD, AS, PD and PS with `geometry.compute` (row `adas_match`). In the sign-off run of the commit that added the cell, every device matched within the digits that ext2spice prints.
