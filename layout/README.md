# fukrel_core layout

The layout of `fukrel_core` (sky130A) is drawn from a sizing file, and every form of the replica core that a sizing can hold is drawn by the same scripts. The NMOS block is placed at the bottom in one p-tap ring. Above it, the n-well stands on the right in an n-tap ring, and a p-tap side block fills the width on its left. The sizing that ships, `sizing/fukrel_iref.toml`, gives a cell of 112.9 x 113.5 um (12808 um2), 5.2 % above the area model of 12170 um2. You do not edit the GDS by hand. Instead, you change the sizing or the scripts and rebuild.

## Matched arrays

The NMOS pair (MN1, MN2), the PMOS mirror (MP1, MP2, MP3) and the series devices (MS1, MS2) are each placed in common centroid by `layout/placement.py`. The dummy counts of `[units]` set the rows:

| Array | Rows | Dummies (every terminal on the rail) |
|---|---|---|
| NMOS pair | `nmos_dummies / 2` | one at each end of every row, on VSS |
| PMOS mirror | `pmos_dummies / 2` | one at each end of every row, on VDD |
| Series row | 1 | `series_dummies / 2` at each end, on VDD |

Every cell is paired with its point reflection about the array centre, and the pairs are handed out from the centre outwards, so that each group is spread over the whole array. A group with an odd count takes the centre cell, the smallest such group first. Where there is no centre cell, or more odd groups than centre cells, the leftover units take the cells next to the centre, and the centroid of their group is off by a fraction of a pitch. Rows may differ in length by a unit. The extra units go to the middle row first and then to the rows equally far from it.

The script prints the centroid offset of every group. For the sizing that ships they are:

| Group | Units | Offset x (um) | Offset y (um) |
|---|---|---|---|
| MN1 | 8 | 0 | 0 |
| MN2 | 74 | 0 | 0 |
| MP1 | 5 | -0.585 | 0 |
| MP2 | 3 | +0.975 | 0 |
| MP3 | 14 | 0 | 0 |
| MS1 | 5 | -0.137 | 0 |
| MS2 | 3 | +0.228 | 0 |

The 22 PMOS units fill rows of 7, 8 and 7. MP3 takes the centre cell, so the other two odd groups share the cells next to it. The series row of 8 has no centre cell, and MS1 and MS2 share the two cells next to it.

The scripts refuse a sizing that breaks these rules, with a message that names the file and the key. A dummy count must be even and at least 2, and an array may not have more rows than units. The resistor needs an even number of dummy segments, at least 2, and there must be exactly two pull-ups.

## Units and rows

Each unit is a cell of its own, drawn by the kit's generator with one finger. A matched unit whose `l` is larger than its `w` is turned by 90 degrees, so that a row of long units stays short. In an upright row the source and drain tracks run over the diffusion and, when there is no room left, in a channel below the row, which the stripes reach by stretching down. The gate track runs over the gate pads. In a turned row the stripes become bars below (drain) and above (source) each unit, the gate pad lies on the left, and every track runs over the gates between the bars. The bars reach their tracks with met1 stubs. A track next to a bar only carries a net that no unit of the row has on the other bar.

MA has a row of its own below the pair array, because `[ma_unit]` may differ from the pair's unit. It has no dummies and is not matched, so it may stand upright even when its `l` is the larger. The compensation devices are not matched either, and each group of them takes the orientation that holds the most in its space.

A tap strip is placed between two rows wherever a diffusion would otherwise lie more than 13.5 um from a tap. The kit allows 15 um (LU.2 and LU.3). A matched array that needs strips gets one between every two of its rows, so that its row pitch stays even and its centroids stay where the grid puts them. A column that stops short of its ring is closed by a strip of its own.

## Floorplan

The NMOS block holds, from the bottom up, full rows of compensation devices across the cell, a p-tap strip, and a section with the pair column (MA below the pair array), the spine channel and the parts right of it. The n-well holds the PMOS array, the series row and the pull-up row (MPU1 and MPU2 side by side), from the bottom up. It is right-aligned and only as wide as its rows, except that it reaches left over every spine that its rows use. The side block fills the width left of the n-well at the same height, where there is room for a compensation device or the start-up column.

The start-up column holds MNC, MSU and the resistor, from the bottom up, each in the ring of its generator and 1 um from its neighbours, because MSU is a thick-oxide device. MNC is one device of `nf` fingers with its drains on the inner stripes. The resistor is one generator cell of `segments + dummies` stripes. The live segments are chained from `ns` to VSS in a serpentine, joined alternately at their bottom and top pads, and half the dummy segments stand at each end with both pads on VSS. The start-up column stands in one of two places:

| Form | Start-up column | Free spaces for compensation devices |
|---|---|---|
| `nmos` | in the section, right of the spine channel | the pair column above the pair array, the side block |
| `side` | in the side block, on its right edge | the section right of the channel, the side block left of the column and above it |

The compensation devices go to the free spaces first, as many as each holds without raising the cell, and the rest go to the full rows. The script tries both forms, MA in both orientations and every width from that of the pair column upwards in steps of 0.5 um, and draws the one with the least area. For the sizing that ships it chooses the `side` form at a width of 112.6 um, with MA upright and the 33 devices shared as follows:

| Place | Devices |
|---|---|
| Full rows (upright) | 7 + 7 + 7 |
| Section, right of the channel (turned) | 1 |
| Side block, left of the start-up column (upright) | 2 + 2 + 2 + 2 + 2 |
| Side block, above the start-up column (turned) | 1 |

The side ring is tied to the NMOS ring by two met1 straps across the band between them.

## Wiring

| Layer | Direction | Use |
|---|---|---|
| met1 | vertical | stripes, gate pads, stubs from bars and gate pads to their tracks, straps of the side ring |
| met2 | horizontal | one track for each net of each row, tracks from the rows to the spines, joining tracks above the NMOS ring |
| met3 | vertical | one spine for each net that leaves a row |

A track ends in a via2 under the spine of its net, and a rail track ends on a ring side. The pair spines (`ns_p`, `xd_p`, `NG_p`, `PG`) stand right of the pair column, and the pair and MA rows reach them from the left. The start-up devices reach the other spines (`ns_o`, `NG_o`, `xd_o`, `su`) from the side that faces them, so the two groups never interleave. In the `nmos` form the other spines follow the pair spines in the channel, with a `VDD` spine that is tied to the bottom of the n-tap ring by stacked vias. In the `side` form they stand between the side block and the n-well, and the VDD track of MSU runs on to the left side of the n-tap ring. The full rows, the pair column, the rows of the n-well and the devices above the start-up column are alone in their height and reach the spines of the channel or the side directly. The other groups of compensation devices have an `xd` spine of their own over their first column.

The nets `ns`, `xd` and `NG` are joined by met2 tracks in the band between the NMOS ring and the blocks above it, and the `xd` track also takes the `xd` spines of the compensation devices. `ps1`, `ps2` and the VSS spine of the series and pull-up gates run only in the n-well. That VSS spine is tied to the top of the NMOS ring by stacked vias. The script refuses to draw two met2 tracks of different nets closer than the track pitch of 0.5 um.

## Ports

Each port is a label with a pin shape in the top cell.

| Port | Placed on |
|---|---|
| `VDD` | n-tap ring, top side, met1 |
| `VSS` | p-tap ring of the NMOS block, bottom side, met1 |
| `PG` | top end of the `PG` spine, met3 |
| `NG` | top end of the `NG_p` spine, met3 |

## Building the layout

`make layout` runs two steps, which you can also run by hand from the root of the repository:

    FUKREL_SIZING=sizing/fukrel_iref.toml FUKREL_DEVICES=build/devices \
        magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl < /dev/null
    $PYTHON_EXE layout/fukrel_core.py --sizing sizing/fukrel_iref.toml --devices build/devices --out build/gds/fukrel_core.gds

The values shown are the defaults. Magic's batch mode passes no arguments to a script, so `layout/devices.tcl` takes the sizing and the output folder from the environment. It draws each unit with the kit's generator (`sky130::<model>_draw`) and writes it as a cell of its own. It deletes the old units first, and it exits with status 1 when it fails, so that no unit of an earlier run is left behind.

| Cell | Sizing section | Used for |
|---|---|---|
| `fukrel_nunit` | `[nmos_unit]` | MN1, MN2 and their dummies |
| `fukrel_maunit` | `[ma_unit]`, or `[nmos_unit]` without it | MA |
| `fukrel_punit` | `[pmos_unit]` | MP1, MP2, MP3 and their dummies |
| `fukrel_sunit` | `[series_unit]` | MS1, MS2 and their dummies |
| `fukrel_mcunit` | `[compensation]` | each MC |
| `fukrel_mpu` | `[startup_pullup]` | MPU1, MPU2 |
| `fukrel_mnc` | `[startup_cutoff]` | MNC, `nf` fingers of `w/nf` each, in the p-tap ring of the generator |
| `fukrel_msu` | `[startup]` | MSU (thick oxide), in the MV p-tap ring of the generator |
| `fukrel_res` | `[resistor]` | `segments + dummies` stripes side by side, in the p-tap ring of the generator |

The matched units and the capacitors have no ring of their own, gate contacts on top only and full source and drain contacts up to met1. `layout/fukrel_core.py` runs with the KLayout Python module. It reads the unit cells, chooses the form, places the units, draws the rings, strips and wiring, labels the ports and writes the GDS, with the units kept as subcells. The search only works out outlines and takes about 1 s. The script prints the chosen form, the rows, where the compensation devices went, the centroid offsets and the size of the bounding box. It stops when a unit cell was drawn with another `w` or `l` than the sizing asks for, because such a layout would pass DRC and fail only in LVS. The drawing classes are in `layout/drawing.py`, and the sizing rules, the common-centroid grid and the rules by which the form is chosen are in `layout/placement.py`.

## Checking the layout

You run DRC and LVS with the sign-off tool:

    signoff run signoff/fukrel_iref.toml --only drc,lvs

LVS compares the layout against `build/netlist/fukrel_core.spice`, the xschem netlist of the schematic that `fukrel emit` writes from the same sizing. `tests/test_core_layout.py` draws three sizings of `tests/cases/layout/` and runs DRC and LVS on each through a copy of the sign-off configuration that names the files of the test. Two are small, one with mp1 above mp2 and one below. The third is the core of the sizing that ships, and the test also holds its cell within 10 % of the area model.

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
