# avegap

avegap is a Python library of layout primitives for IHP SG13G2, written with klayout.db and its own device generators, and the analog blocks that are built from it: a trimmed current-mode (Banba) bandgap reference that gives 0.800 V and a zero-TC current from 3.3 V, and a bias bank with eight cascoded 5 uA outputs. Each block is drawn from source, simulated with the kit's models and judged by the sign-off command.

The first primitive is the common-centroid npn13G2 array that the reference is built around. Its 3x3 form has the centre unit as Q1 and the eight units around it as Q2, and its 6x6 form, which the reference uses, holds the same 1:8 ratio in 4 and 32 units, each inside a closed p+ ring tied to VSS. The interdigitated sg13_hv mirrors and differential pairs follow, drawn by the project's own MOS generator inside p+ or n-well rings. The reference itself is drawn as an xschem schematic and signed off on the schematic until its layout exists.

## Getting started

On a fresh machine with the tools below, run these two commands from the top of the checkout:

    make
    make test

`make` runs the core sizing (and prints its table), draws every layout into build/gds, and writes every netlist into build/netlists, the reference's with xschem in batch. `make test` runs the unit tests with pytest, the project's own layout checks on every built layout (`make checks`), then `signoff run` on every configuration under signoff/, and prints signoff/pending, the list of what is not met yet. `bash .ci/run` does the same after it installs the Python and Debian packages that the project uses, prints the time of each part, and prints signoff/pending once at its end.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| IHP SG13G2 under `$PDK_ROOT` | rule values, layer table, the SG13_dev PCells and the ngspice models |
| Python 3.11 with `klayout` | the layout library (`pip install -e ".[test]"` also installs pytest) |
| ngspice | benches, the sizing and the bench tests |
| xschem | netlists the reference schematic, with the kit's xschemrc |
| git and patch | the tests that plant faults copy the project's files (git ls-files) and apply a patch from tests/faults to the copy |
| Magic, Netgen and KLayout | called by `signoff` for extraction, LVS and DRC |

`PDK_ROOT` must be set to the folder that holds ihp-sg13g2. A missing or garbled kit file stops the build with a message that names the file.

## The library

| Module | Contents |
|---|---|
| `avegap.tech` | layers from the kit's KLayout layer table (sg13g2.lyp) and rule values from the DRC deck's rule file (sg13g2_tech_default.json) |
| `avegap.devices` | the project's own sg13_hv_nmos, sg13_hv_pmos, rppd and rhigh generators, p+ and n+ tap rows, closed p+ or n-well tie rings around any rectangle, and the npn13G2 unit from the SG13_dev PCell library |
| `avegap.route` | straps, via arrays, via stacks and labelled pins |
| `avegap.primitives` | the primitives, each a class that draws one cell and reports its ports |
| `avegap.build` | draws the cells that case files describe |
| `avegap.checks` | the own layout checks: guard rings, the npn array's groups, centroid and emitter windows, the MOS arrays' fingers, dummies and centroids, and the resistor arrays' strings, dummies and centroids, all traced from the drawn layout |
| `avegap.sizing` | sizes the reference core from the kit's npn13G2, rppd and rhigh models |

A cell is described by one TOML file in tests/cases, named after the cell:

    cell = "npn_array_nx1"
    primitive = "npn_array"

    [parameters]
    nx = 1

To draw one cell, run `python3 -m avegap.build tests/cases/npn_array_nx1.toml`. A case file whose parameters are not a table, name a parameter that the primitive does not take, or give a value out of its range is refused with a message that names the file and the parameter.

Builds can run in parallel (`make -j4 gds`). The kit's PCell loader writes preprocessed modules under fixed names (bondpad_code_pre.py among them) into the temporary folder and deletes them after use, so each build process moves its temporary folder into a private one before the library loads. When the loader itself exits, the build stops with a message that names the loader's file.

## The npn13G2 array

The array places npn13G2 units in their drawn orientation on the unit's own pitch, 3 by 3 or 6 by 6. In the 3x3, Q1 is the centre unit and the eight units around it are Q2. In the 6x6, Q1 is a cross-quad of four units on the corners of the inner 4x4, at columns and rows (1, 1), (4, 1), (1, 4) and (4, 4) counted from 0 at the lower left, so every Q1 unit has eight Q2 neighbours, and the other 32 units are Q2. Both forms place the two groups' emitter centroids on the array's centre. Each group's collectors, bases and emitters are joined on Metal3 tracks along the rows and Metal4 trunks that end in ports over the top of the ring.

| Port | Metal | Description |
|---|---|---|
| C1, B1, E1 | Metal4 | collector, base and emitter of the Q1 units in parallel |
| C2, B2, E2 | Metal4 | collector, base and emitter of the Q2 units in parallel |
| VSS | Metal1 | p+ ring and substrate |

| Parameter | Values |
|---|---|
| nx | emitters per unit, 1 to 8 (default 1) |
| grid | units a side, 3 or 6 (default 3) |

| Cell | Emitters per unit | Q1 and Q2 units | Size | Area |
|---|---|---|---|---|
| npn_array_nx1 | 1 | 1 and 8 | 21.44 um by 22.67 um | 486.04 um2 |
| npn_array_nx2 | 2 | 1 and 8 | 26.99 um by 22.67 um | 611.86 um2 |
| npn_array_nx4 | 4 | 1 and 8 | 38.09 um by 22.67 um | 863.50 um2 |
| npn_array_6x6 | 1 | 4 and 32 | 41.54 um by 44.00 um | 1827.76 um2 |

The size is the outer edge of the ring with its pSD, which is also the cell's bounding box.

The schematics are typed out by schematics/npn_array.py from the same case files, and the committed netlists in schematics/ are held equal to the rebuilt ones.

### Own layout checks

LVS cannot see where a unit sits, and signoff's LVS compares the npn13G2 emitter count but not the emitter size. `python3 -m avegap.checks npn-array build/gds/npn_array_*.gds` therefore traces the nets from the ports C1, B1, E1 and C2, B2, E2 through the drawn metal and vias and finds the emitter windows and unit contacts that each net reaches. Each unit must be reached by the three ports of exactly one group, the group sizes must match the schematic in schematics/, the area-weighted emitter centroids of the two groups must lie within one grid step (5 nm) of each other, and every unit must hold the schematic's number of emitter windows, each exactly 0.07 um by 0.9 um as the kit's npn13G2 symbol gives it to LVS. The planted fault tests/faults/q1_unit_wired_as_q2.patch wires the Q1 unit at (4, 4) of the 6x6 into the Q2 tracks. signoff's faults check and tests/test_layout_faults.py plant it in a copy, and the check reports that group 1 has 3 units drawn and 4 in the schematic, and centroids 5328.8 nm apart.

`python3 -m avegap.checks guard-rings build/gds/*.gds` finds every matched group (the npn units, the NMOS or PMOS channels of a MOS cell, or the rppd and rhigh bodies of a resistor array) and requires a ring around the whole group that is closed on Activ and on Metal1, has no gap between contacts wider than one missing contact leaves (0.56 um), and is tied by its labels to the group's ring net, VSS for a p+ ring and VDD for an n-well ring. Extraction cannot show either of these. Both checks, and the MOS and resistor arrays' own checks below, run in `make checks`, print one line a layout, and fail on a missing or unreadable file.

### Emitter wiring resistance

signoff extracts the npn13G2 wiring without resistance, so the bench gives the same dvbe_ratio on the schematic and on the extracted layout. The emitter wiring still carries each group's current. In the 3x3, Q1 reaches E1 through one Via3 cut, while the eight Q2 units share the E2 trunk and one Via3 cut in each row, so the dVbe between the ports is larger than the dVbe of the junctions. In the 6x6, the four Q1 units share two Via3 cuts, one in each of rows 1 and 4, and the 32 Q2 units share six. The table gives this error at the reference's branch current of 1.045 uA in each group, from the kit's typical values of 0.088 Ohm/sq for Metal2 to Metal4 and 9 Ohm a cut for Via2 and Via3 (the Magic extraction file ihp-sg13g2-extract.tech, and the process specification, sections 2.13 and 2.14).

| Cell | Q1 path | Q2 group, effective | dVbe error | Share of dVbe |
|---|---|---|---|---|
| npn_array_nx1 | 13.98 Ohm | 5.02 Ohm | +9.4 uV | 170 ppm |
| npn_array_nx2 | 12.26 Ohm | 4.85 Ohm | +7.8 uV | 141 ppm |
| npn_array_nx4 | 11.58 Ohm | 4.84 Ohm | +7.0 uV | 128 ppm |
| npn_array_6x6 | 8.61 Ohm | 4.41 Ohm | +4.4 uV | 80 ppm |

The table was printed by this command on the layouts built at commit bee0a60:

    python3 benches/npn_emitter_paths.py build/gds/npn_array_nx1.gds build/gds/npn_array_nx2.gds \
        build/gds/npn_array_nx4.gds build/gds/npn_array_6x6.gds --dvbe-ratio 1.0235

The script works from the built GDS, not from the generator's own coordinates. It traces E1 and E2 from their port labels to each unit's Via2 cuts, the Metal3 track under them, the Via3 cuts into the Metal4 trunk and the trunk up to the label, and reads the sheet and cut values from the default variant of the kit's extraction file. Both groups weight each piece by the square of its share of the group's current, which for the single Q1 unit of a 3x3 gives the plain path. The dVbe error is the current times the difference of the two figures. The 1.045 uA is the Q1 current of the reference's 1 + 8 design. The reference's 4 + 32 design runs 1.121 uA in each group at 27 C, where `--current 1.121e-6 --dvbe-ratio 1.0234` gives npn_array_6x6 +4.7 uV, or 86 ppm. Its share is taken of the junctions' dVbe, dvbe_ratio times VT ln 8 at 27 C, with 1.0235 from the middle of the four cells' tt figures below. Emitter wiring of another form, such as a track without a Via3 cut or a Via2 cut outside the group's units, stops the script with a message.

The 3x3 rows replace figures that an earlier session worked out twice, piece by piece and by a script outside the project (13.93, 12.23 and 11.60 Ohm for Q1, and 5.02, 4.84 and 4.82 Ohm for Q2). The two sets differ by at most 0.05 Ohm, or 0.1 uV of error. tests/test_emitter_paths.py holds npn_array_nx1 to a hand calculation from its drawn dimensions within 0.1% and to those earlier figures within 1%. The error raises dvbe_ratio by at most 0.00017 and is far inside the limits. At the kit's largest values (20 Ohm a cut, 0.103 Ohm/sq) it grows to about 20 uV. The units' own Metal2 plates and Via1 cuts inside the kit's cell are not counted, and the Via1 cuts would add up to 1 uV of the same sign.

Note that `parasitics = "rc"` does not change this. With it set for npn_array_nx1, `signoff run signoff/primitives.toml --only pex,spec` extracted resistors on the VSS ring net only, the netlist that the bench ran held no wiring resistance, and dvbe_ratio read the same to the last printed digit.

The bench benches/npn_array.sp feeds each diode-connected group with 1 uA and prints dvbe_ratio, Vbe of Q1 less Vbe of Q2 over VT ln 8 at the simulated temperature. The values below are from `signoff run signoff/primitives.toml` at commit bee0a60 (SIGNOFF PASS) on the extracted layouts, against the limits 0.97 to 1.07. The three 3x3 columns read the same as in the earlier runs.

| Corner | npn_array_nx1 | npn_array_nx2 | npn_array_nx4 | npn_array_6x6 |
|---|---|---|---|---|
| tt | 1.0238 | 1.0235 | 1.0234 | 1.0234 |
| ss_cold | 1.0127 | 1.0123 | 1.0121 | 1.0121 |
| ff_hot | 1.0407 | 1.0407 | 1.0409 | 1.0414 |

## MOS mirrors and differential pairs

The MOS primitives hold two matched sg13_hv devices, A and B, drawn by `avegap.devices.mos` with no kit PCell. Every diffusion strip has its own column of contacts, every finger a contacted poly head at the bottom (the generator also draws the top or both ends, which no signed-off cell uses yet), and the device sits in ThickGateOx, with pSD and an NWell around a PMOS. Fingers are at least 0.3 um wide and lie on the 10 nm grid, and the kit's shortest thick-oxide gate (0.45 um NMOS, 0.4 um PMOS) is read from its rule file. A finger width or length past one of these limits, or zero fingers, is refused with a message that names the parameter.

The fingers come in units of two that share a drain strip, so every source strip is shared by neighbouring units. Each row starts and ends with a dummy finger, shorted to S. The units follow a palindrome in every row (ABBA for 1:1, BABBAB for 1:2), so the channel centroids of A and B coincide. Every row holds the same share of each device, and with equal devices the rows alternate (ABBA over BAAB), which also lets a row hold one unit of each (AB over BA). Each row has its source and drain tracks on Metal2 above it and its gate tracks below, and Metal3 trunks on the left carry every net to a port over the top of the ring.

NMOS cells sit in a p+ ring tied to VSS, which is also their body. PMOS cells sit in an n-well ring tied to VDD. A PMOS pair with `body = "source"` is drawn in its own n-well, tied to S by an inner n+ ring, inside the VDD ring and 1.8 um of substrate away from it, as the reference's op-amp input pair needs.

| Port | Metal | Description |
|---|---|---|
| S | Metal3 | common source of A and B (the tail of a pair) |
| DA, DB | Metal3 | drains of A and B |
| G | Metal3 | common gate of a mirror; a simple mirror ties G to DA outside the cell, so the cell also serves a cascoded mirror |
| GA, GB | Metal3 | gates of a pair |
| VSS or VDD | Metal1 | the ring: p+ on VSS around NMOS, n-well on VDD around PMOS |

| Parameter | Values |
|---|---|
| device | nmos or pmos |
| w, l | finger width and length in um |
| fingers | fingers of A, even |
| ratio | B over A, whole (mirror only) |
| rows | rows, which must divide the units of A and B |
| body | rail or source (pair only; source for PMOS) |

The schematics are typed out by schematics/mos_array.py from the same case files, one sg13_hv instance a finger as extraction gives them, with the dummies shorted to S. These are the cells, from `signoff run signoff/primitives.toml`:

| Cell | Device | A and B | Per device | Rows | Size | Area |
|---|---|---|---|---|---|---|
| nmirror_1to1_a16 | nmos | 4 and 4 fingers, 2 um by 2 um | 16 um2 | 1 | 30.16 um by 7.68 um | 231.63 um2 |
| nmirror_1to2_a32 | nmos | 4 and 8 fingers, 2 um by 4 um | 32 um2 (A) | 2 | 41.40 um by 13.74 um | 568.84 um2 |
| nmirror_1to1_a128 | nmos | 8 and 8 fingers, 2 um by 8 um | 128 um2 | 4 | 56.64 um by 25.86 um | 1464.71 um2 |
| pmirror_1to1_a64 | pmos | 4 and 4 fingers, 2 um by 8 um | 64 um2 | 2 | 57.68 um by 14.78 um | 852.51 um2 |
| pmirror_1to2_a16 | pmos | 4 and 8 fingers, 2 um by 2 um | 16 um2 (A) | 1 | 40.72 um by 8.72 um | 355.08 um2 |
| pmirror_1to1_a256 | pmos | 8 and 8 fingers, 4 um by 8 um | 256 um2 | 2 | 91.20 um by 18.78 um | 1712.74 um2 |
| npair_a16 | nmos | 4 and 4 fingers, 2 um by 2 um | 16 um2 | 1 | 30.96 um by 8.30 um | 256.97 um2 |
| npair_a64 | nmos | 4 and 4 fingers, 4 um by 4 um | 64 um2 | 1 | 50.96 um by 10.30 um | 524.89 um2 |
| npair_a128 | nmos | 8 and 8 fingers, 4 um by 4 um | 128 um2 | 2 | 50.96 um by 18.98 um | 967.22 um2 |
| ppair_a16 | pmos, body VDD | 4 and 4 fingers, 2 um by 2 um | 16 um2 | 1 | 32.00 um by 9.34 um | 298.88 um2 |
| ppair_a64 | pmos, body S | 4 and 4 fingers, 4 um by 4 um | 64 um2 | 1 | 59.00 um by 18.34 um | 1082.06 um2 |
| ppair_a252 | pmos, body S | 8 and 8 fingers, 6.3 um by 5 um | 252 um2 | 2 | 69.00 um by 31.62 um | 2181.78 um2 |

pmirror_1to1_a64 and ppair_a252 do not fit the reference as drawn now, whose mirror units are 16 um by 16 um in 4 fingers and whose op-amp input devices are 280 um by 10 um in 28 fingers.

### Own check of the MOS arrays

`python3 -m avegap.checks mos-array build/gds/CELL.gds` traces S, the drains and the gates from their port labels through the drawn metal and vias down to the contacts on each diffusion strip and poly head. Each finger's group is the drain net on one side of its channel, and its gate must be that group's gate in the schematic. Fingers whose gate and both strips are on S are dummies. The check then requires the schematic's finger count and finger size for each group, the schematic's number of dummies, a dummy at both ends of every row, and channel centroids of A and B within one grid step (5 nm) in the plane, so a mirror drawn with all of A in one row and all of B in the next fails (8060 nm apart for pmirror_1to1_a256). LVS sees none of the order, so a mirror whose first two units are exchanged (tests/faults/mirror_units_swapped.patch) passes LVS and fails this check, 4760 nm apart. The guard-ring check finds NMOS and PMOS channels as matched groups too, and holds them to a p+ ring on VSS and an n-well ring on VDD. An n-well ring counts only where its Activ lies in NWell. When the n-well of a PMOS group is not the VDD ring's, as in a pair with `body = "source"`, the check also requires a closed n+ ring in that well whose metal reaches a port label off the ring itself, because the ring's own S label names the well without tying it. Without the via stack from the S trunk to the inner ring (tests/faults/pair_well_tie_open.patch), this check fails, and signoff's LVS reports the port S open because the two S labels of the cell are not connected.

### Mirror and pair figures

The mirror bench (benches/mos_mirror.sp) pushes 5 uA into the input of every mirror with G tied to DA, and an ideal source holds the output drain at the input's drain voltage. Both devices then see the same VDS (the headroom below, 0.62 V to 1.32 V), so ratio_error_pct shows the layout and the mismatch rather than channel-length modulation. The pair bench (benches/mos_pair.sp) gives each pair a 10 uA tail, holds both drains on one source (NMOS pairs 0.8 V below VDD, PMOS pairs at 0.3 V) and sweeps V(GA) - V(GB) over +-30 mV with GB at the common mode (VDD/2 for NMOS, 0.6 V for PMOS). The offset is the difference at which the drain currents cross. A pair that does not cross in that range, or whose drains do not carry the tail within 1%, stops the run.

The systematic rows are the project's own: the extracted mirror within 0.2% of its drawn ratio and the extracted pair within 0.1 mV, at every corner, with `parasitics = "rc"` on every MOS cell. The spread over 40 samples is printed by stretch rows. These figures are from `signoff run signoff/primitives.toml` (SIGNOFF PASS), on the extracted cells:

| Cell | Headroom at tt | Error at tt | Worst error, three corners | Sigma, 40 samples | Pelgrom |
|---|---|---|---|---|---|
| nmirror_1to1_a16 | 0.741 V | -0.0177% | -0.0194% (ss_cold) | 2.90% | 2.56% |
| nmirror_1to2_a32 | 0.816 V | +0.0127% | +0.0138% (ss_cold) | 1.15% | 1.16% |
| nmirror_1to1_a128 | 0.814 V | +3.3e-7% | +3.7e-7% (ss_cold) | 0.572% | 0.662% |
| pmirror_1to1_a64 | 1.260 V | +3.6e-8% | -6.7e-8% (ff_hot) | 0.246% | 0.291% |
| pmirror_1to2_a16 | 0.935 V | +0.0062% | +0.0071% (ss_cold) | 0.958% | 0.905% |
| pmirror_1to1_a256 | 0.953 V | +5.3e-7% | +7.4e-7% (ss_cold) | 0.282% | 0.253% |

| Cell | Offset at tt | Worst offset, three corners | Sigma, 40 samples | Pelgrom |
|---|---|---|---|---|
| npair_a16 | -0.0162 mV | -0.0163 mV (ss_cold) | 2.83 mV | 2.48 mV |
| npair_a64 | -0.0189 mV | -0.0190 mV (ss_cold) | 1.17 mV | 1.24 mV |
| npair_a128 | +7.3e-7 mV | +8.6e-7 mV (ss_cold) | 0.917 mV | 0.877 mV |
| ppair_a16 | +0.0176 mV | +0.0179 mV (ss_cold) | 1.61 mV | 1.63 mV |
| ppair_a64 | +0.0226 mV | +0.0229 mV (ff_hot) | 0.877 mV | 0.812 mV |
| ppair_a252 | -1.6e-6 mV | -1.8e-6 mV (ss_cold) | 0.366 mV | 0.405 mV |

The cells of one row keep a systematic error of up to 0.02% or 0.023 mV. It comes from the extracted resistance of the source track, which meets its trunk at the left end of the row, so the outer A units and the inner B units see different drops. Cells of two or more rows cancel it, because the second row is reversed.

The Pelgrom column is computed by tests/test_mos_benches.py from the kit's own mismatch parameters (sg13g2_moshv_mismatch.lib: 7 mV um and 0.5% um for sg13_hv_nmos, 4.5 mV um and 0.4% um for sg13_hv_pmos, and 3 nm of width and length a finger) and gm/Id of the first finger of A at the nominal tt point. Each finger's relative current variance is (gm/Id delvto)^2 + factuo^2 + (dw/W)^2 + (dl/L)^2, each device averages its fingers, and the pair's offset divides the current spread by gm/Id. The same test runs the benches over seeds 1 to 40 on the schematic netlists and holds every cell's sigma within 0.7 to 1.4 times the Pelgrom figure, which a factor of 2 either way fails. There the ratios are 0.75 to 1.13. The three lowest, 0.75 to 0.76 for pmirror_1to1_a64, ppair_a16 and ppair_a64, are sampling spread: one run of seeds 1 to 400 through the same functions of the test module, outside CI, gave 0.92 (nmirror_1to1_a128) to 1.03 (npair_a128) for the twelve cells. The stand-in tests also feed both decks with level-1 stub cells of known sizes and gate shifts, and read the ratio error and the offset back with the sign that each order gives.

## Resistor arrays

`avegap.devices.resistor` draws one straight rppd or rhigh segment with no kit PCell. The body is GatPoly under the PolyRes marker and a salicide block that overlaps it by 0.2 um on both sides. Each end has a salicided head of 0.43 um with one row of 0.16 um contacts, 0.2 um from the block as the kit's Rppd.c and Rhi.d rules require, under a Metal1 pad. The whole poly lies in pSD (for rhigh also an identical nSD) and EXTBlock, 0.18 um around it, which are the layers that Magic and the kit's LVS read to find the device. The body terminal is the substrate, as the kit's symbol has it (body=sub!), tied by the array's p+ ring to VSS. The width must be at least 0.5 um (Rppd.a, Rhi.a) and lie on the 10 nm grid, and the body length must be at least 0.5 um (Rppd.e, Rhi.f) and lie on the 5 nm manufacturing grid. A value past one of these limits is refused with a message that names the parameter.

A resistor array (primitive `resistor_array`) draws series strings of segments in one row. A string's segments all have one length, and matched strings use the same length, so their ratio is their unit count ratio, heads included. Each group of strings takes mirrored places about the middle of the row, so the area-weighted centroids of all groups coincide. Matched strings are interleaved (`layout = "interleaved"`, ABABBABA for 4 and 4 units), and the ladders are nested from the middle out (`layout = "nested"`). rhigh strings are halved into blocks of their own at both ends of the row. Neighbouring segments of one length and material share one salicide block at the least poly pitch (1.18 um at 1 um width). Segments of different lengths or materials are spaced 1.82 um apart so that the salicide blocks keep their 0.42 um spacing (Sal.b). Every block ends in a dummy segment of its neighbour's length with both heads on VSS. The top and bottom of the row are the heads, where every segment sees the same heads and tracks, so no dummy row is drawn there.

A string runs from its plus end down or up its first segment and turns at every joint, so the joints alternate between the channel above the row and the one below. Every net's heads join on one Metal2 track, and the tracks of each channel are packed from the left. Each end net rises on Metal3 from its middle head to a port over the ring. An end named VSS drops onto the ring instead.

| Port | Metal | Description |
|---|---|---|
| string ends | Metal3 | each end net of a string, named in the case file, at the top or bottom edge |
| VSS | Metal1 | the p+ ring, the dummies and the substrate under the segments |

| Parameter | Values |
|---|---|
| width | segment width in um, for every string |
| strings | a table each: name, units, length (um), ends (plus and minus net) and model (rppd or rhigh) |
| groups | lists of strings that share one centroid; each string alone by default |
| layout | interleaved or nested |

schematics/resistor_array.py types out the schematic from the same case file, one line a segment as extraction gives it (w and l only) and one a shorted dummy. signoff's LVS merges each string's segments in series before it compares lengths.

The three sets of the reference hold the schematic's lengths (schematics/bandgap_ref_sizing.toml), all at 1 um width, and tests/test_resistor_array.py holds every string within 0.05% of them. R1a and R1b are 34 and 33 segments of 52.44 um (1782.96 um and 1730.52 um, against 1782.77 um and 1730.84 um), so their ratio is 1.0303 in place of 1.0300. R0's seven ratio taps have no common length, because they form a geometric series (5.20 um down to 3.88 um). Each tap segment is therefore two mirrored halves, which puts every segment's centroid in the middle of the row, and the 192.23 um below tap 7 is eight segments of 24.03 um. R2's 31 magnitude segments of 6.16 um lie in order in the middle of the row, the 1060.07 um below tap 0 is forty segments of 26.50 um around them (1060.00 um), and the 14.79 um rhigh part is two halves of 7.395 um at the ends. The taps as one group, the bottom part and the rhigh part then share one centroid.

Note that a string of N segments has N pairs of heads where the schematic's single resistor has one, and the kit's rppd model gives each head 35 Ohm um over the width. An operating point of the kit's typical rppd at 27 C (outside CI) gives the strings 0.515% (R1a), 0.485% (R1b) and 1.33% (R0 below the nominal tap 4) above the schematic's single resistors. Ratios of equal segments keep their drawn value, but R1 over R0 falls by about 0.8%, a third of a ratio step, which the ratio trim absorbs and the sizing does not see yet. The reference's schematic must draw its resistors as these strings when its layout is assembled.

| Cell | Strings | Segment | Size | Area |
|---|---|---|---|---|
| rarray_1to1_n8 | A and B, 4 and 4 | 10 um | 14.34 um by 20.34 um | 291.7 um2 |
| rarray_1to1_n32 | A and B, 16 and 16 | 20 um | 42.66 um by 30.34 um | 1294.3 um2 |
| rarray_34to33_n67 | A and B, 34 and 33 | 10 um | 83.96 um by 20.34 um | 1707.7 um2 |
| bandgap_r1 | R1A and R1B, 34 and 33 | 52.44 um | 83.96 um by 62.78 um | 5271.0 um2 |
| bandgap_r0 | RS0 to RS6, two halves each, and RB, 8 | 1.94 um to 2.60 um, and 24.03 um | 39.82 um by 41.37 um | 1647.4 um2 |
| bandgap_r2 | RS31 to RS1, 1 each, RB, 40, and RH (rhigh), 2 | 6.16 um, 26.50 um and 7.395 um | 98.32 um by 38.24 um | 3759.8 um2 |

The sizes and areas are from `signoff run signoff/primitives.toml`, where every cell is clean in DRC and LVS. The three sets of the reference take 10,680 um2, against the 10,050 um2 that the area estimate below gives the schematic's resistors (twice their drawn width and length).

### Resistor ratio figures

benches/resistor_ratio.py is a command bench, one `ratio_CELL` bench for each array. It drives every chain of strings with 1 uA, from a plus end that is no string's minus end to the grounded minus ends and VSS, with the taps left open, and reads each string's resistance as its drop over that current. Each string's ratio to the first string listed is then compared with the same ratio of the cell's schematic, simulated in a second ngspice run at the same corner and temperature with the mismatch sections and the seed taken out of signoff's header. Both runs set reltol to 1e-9, because the default tolerance would allow 1e-3 on a 0.05% row. The bench prints STRING_error_pct for every string but the first, error_pct (the worst, with its sign) and every string's resistance, and it exits non-zero on a missing file or port, an ngspice error, an unparsed value or a string that drops nothing.

The systematic rows are the project's own: the extracted ratios within 0.05% of the schematic's at every corner, with `parasitics = "rc"` on every array. These figures are from `signoff run signoff/primitives.toml` on the extracted cells. The sigma is that of the ratio named in the last column over 40 samples at tt, and the hand figure comes from the kit's smm_rsh (1.5% um), smm_w and smm_l (0.01 um^1.5) in resistors_mod_mismatch.lib. Each segment's relative variance is (smm_rsh/sqrt(L W))^2 + (smm_w/sqrt(L)/W)^2 + (smm_l/sqrt(W)/L)^2, scaled by the share of its resistance outside the two heads, which carry no mismatch, and a string averages its segments.

| Cell | Error at tt | ss_cold | ff_hot | Sigma, 40 samples | Hand | Ratio |
|---|---|---|---|---|---|---|
| rarray_1to1_n8 | -0.0033% | -0.0031% | -0.0036% | 0.394% | 0.399% | B against A |
| rarray_1to1_n32 | -0.00042% | -0.00039% | -0.00046% | 0.149% | 0.142% | B against A |
| rarray_34to33_n67 | -0.000060% | -0.000055% | -0.000065% | 0.139% | 0.138% | B against A |
| bandgap_r1 | +0.000047% | +0.000043% | +0.000051% | 0.0690% | 0.0607% | R1B against R1A |
| bandgap_r0 | -1.97% | -1.75% | -2.24% | 0.747% | 0.769% | RB against RS0 |
| bandgap_r2 | -0.91% | -0.81% | -1.03% | 1.08% | 1.01% | RS1 against RS31 |

tests/test_resistor_benches.py runs bandgap_r0's schematic over seeds 1 to 40 and holds the sigma of RB against RS0 within 0.7 to 1.4 times the hand figure, which a factor of 2 either way fails. It reads 0.601% against 0.769% (0.78). One run of 200 seeds outside CI, before R0's and R2's bottom parts were cut into shorter segments, gave 1.001 (bandgap_r0), 0.912 (bandgap_r1) and 1.034 (bandgap_r2). The hand figures of the other cells come from the same functions of the test module, run outside CI.

The matched arrays meet their rows with a wide margin. The ladders do not: each tap segment of 1.2 kOhm to 1.7 kOhm carries the contacts of its heads and its jogs, some 20 Ohm to 30 Ohm, which the long bottom segments hardly see, and the first tap segment also carries the riser that feeds the ladder. Their rows are therefore printed only (stretch), and signoff/pending lists them as misses with the three layouts that were tried. The tap segments agree closely with each other: R2's RS30 to RS2 lie within 0.015% of a segment, and R0's RS1 to RS6 within 1.0% of a segment, about 0.01 LSB of the ratio trim. Note that bandgap_r2's equal segments are not exactly in their count ratio on the schematic either. The rppd model's resistance moves with the segment's voltage, so RS1 against RS31 reads -1.5e-7 there, past the 1e-7 that the test allows (a listed miss).

### Own check of the resistor arrays

`python3 -m avegap.checks resistor-array build/gds/CELL.gds` finds every segment as a PolyRes body (rppd under pSD alone, rhigh under pSD and nSD) with the contacts in the poly beyond each end, and grows the net of each head through Metal1 to Metal3 and the vias. Each string of the schematic is then traced from its plus-end port label through unlabelled joints, each of exactly two heads, to its minus-end port. Its unit count and the model, width and length of every segment must equal the schematic's lines. Segments with both heads on the VSS net are dummies, and their number must equal the schematic's. Every other segment must be reached by exactly one string. The groups come from the case file in tests/cases (`--cases`), one group a string unless the case lists `groups`, and the area-weighted body centroids of all groups must lie within one grid step (5 nm) of each other. The built cases read 0.00 nm, except bandgap_r0 and bandgap_r2 at 2.50 nm, because a segment whose length is an odd number of grid steps (RS3, RS5 and RH, 2.235, 2.035 and 7.395 um) sits half a step low.

The planted fault tests/faults/resistor_unit_swapped.patch exchanges the first A and B units of rarray_1to1_n8. Each string keeps its four units in series between its own ports, and the check reports the centroids 590.00 nm apart. signoff's faults check and tests/test_resistor_checks.py plant it in a copy. The guard-ring check holds the rppd and rhigh bodies to a closed p+ ring on VSS.

## The bandgap reference

bandgap_ref is a current-mode (Banba) reference. Q1 is four npn13G2 units in parallel and Q2 is 32, each unit a kit instance with Nx = 1, as the 6x6 array draws them. The op-amp holds the tap of the PTAT resistor R0 in branch B equal to node a of branch A, so the branch current is Vbe/R1 plus dVbe/R0 and has no first-order temperature coefficient. A cascoded sg13_hv_pmos mirror copies that current into branch A, branch B, the output ladder R2 (VREF is its tap) and two units for IZTC. R2 holds a series rhigh part of 6.88% that cancels the +170 ppm/C of rppd, so VREF and IZTC are flat together. R1a is drawn 3% above R1b, which drives the core out of its low-current states. R2 and R0 are the trim ladders: TRIM_MAG[4:0] picks the tap of R2 that is VREF, and TRIM_RATIO[2:0] picks the tap of R0 that the op-amp senses.

| Port | Type | Description |
|---|---|---|
| VDD | supply | 3.0 V to 3.6 V |
| VSS | ground | substrate and core ground |
| VREF | analog output | 0.800 V after calibration, to a high-impedance input of at most 10 pF, the load of the start-up figures |
| VREFGND | analog ground | bottom of the R2 ladder, tied to VSS outside the block |
| IZTC | current output | 5 uA sourced from VDD |
| TRIM_MAG[4:0] | digital input | magnitude code, static at VDD or VSS |
| TRIM_RATIO[2:0] | digital input | PTAT/CTAT-ratio code, static at VDD or VSS |

The op-amp is a single-stage current-mirror amplifier whose output is the mirror gate line pgate. Its PMOS input pair (280 um by 10 um a device, bulk on its own tail in its own well) takes Vbe of Q1 as its common mode, about 0.48 V at 125 C and 0.72 V at -40 C, and feeds two NMOS diodes of 48 um by 48 um. The diodes' gate voltage sets the pair's source-drain headroom, which is least at ff_hot and at sf with bcs passives at 125 C (138 mV and 84 mV above saturation on the nominal models). M4C copies M2's current out of pgate, and M3C with a PMOS mirror of 8 um by 64 um copies M1's current into it. A 48 um by 48 um sg13_hv_pmos in inversion (MCG) between pgate and VDD and the gate capacitance of the mirror units set the loop's dominant pole at pgate, and hold the mirrors' source-gate voltage when VDD moves faster than the loop can follow. Every device on pgate is one unit, a 16 um by 16 um sg13_hv_pmos under a 300 kOhm rppd degeneration resistor (0.5 um by 581 um) from VDD, so the resistor rather than the transistor sets most of the unit's current noise. The op-amp's tail is two units (5 uA). doc/gate_drive_study.rst gives the options that were tried and why this one was chosen.

The start-up copies the core current into a sense resistor that is 70% rhigh and 30% rppd, so its release point tracks the Vbe of the low-current states over temperature. An NMOS inverter with a weak pull-up drives the pull-down on pgate. A second, switched copy of the core current adds hysteresis once the core runs.

schematics/bandgap_ref.sch is typed out by schematics/bandgap_ref_sheet.py from the device table in that script and the resistor lengths of the sizing, with every pin joined to its net by a label. `make` writes it to build/schematics, and a [[rebuilt]] entry of signoff/bandgap_ref.toml holds the committed one equal to it, so change the device table and run the script instead of editing the sheet in xschem.

The nets that the benches force or probe carry these labels, which the layout will use too: pgate (mirror gate line), pcas (cascode gate), sense (sense node), kick (pull-down gate), a and tap (op-amp inputs).

### Area estimate

`python3 -m avegap.area build/netlists/bandgap_ref.spice` estimates the block's area from its device list before any layout. A MOS device counts as avegap.devices draws it (diffusions, contacts, gate heads and its own well), a resistor or capacitor at its drawn width and length, and an npn13G2 unit at 6.7 um by 7.1 um. Each kind is then multiplied by a spacing factor for rings, dummies and the space to its neighbours, and the sum by 1.25 for routing:

| Kind | Device area | Spacing factor | Spaced area |
|---|---|---|---|
| MOS | 28,412 um2 | 1.5 | 42,618 um2 |
| resistor | 9,185 um2 | 2 | 18,369 um2 |
| npn | 1,713 um2 | 2 | 3,425 um2 |
| routing | | 1.25 | 80,516 um2 |

The estimate is 80,500 um2 against the goal of 40,000 um2. It was 27,800 um2 before the gate-drive change and 65,700 um2 before the 4 + 32 pair, whose 36 npn units and the op-amp's NMOS diodes, widened from 24 um to 48 um for the input pair's headroom, add 14,800 um2 between them. The input pair, the op-amp's NMOS diodes, the gate-line capacitor, the mirror units and their degeneration resistors carry the growth, and doc/gate_drive_study.rst gives the cost of each option of the gate drive. The area row stays open until the layout is drawn. Of the parts, R1a with R1b, R0 with its taps and R2 with its taps and rhigh part are drawn (bandgap_r1, bandgap_r0 and bandgap_r2 under Resistor arrays). Together they take 10,680 um2, a spacing factor of 2.1 over their own 5,000 um2 against the estimate's 2.

### Trim ladders

Both trims select a tap of an rppd ladder through a binary tree of sg13_hv_nmos switches (w = 1 um, l = 1 um), so no switch carries branch current. Each code bit drives the switches directly and through one sg13_hv inverter for its complement. Bit 0 sits at the leaves of the tree.

| Trim | Ladder | Codes | Step | Range |
|---|---|---|---|---|
| Magnitude, TRIM_MAG[4:0] | R2: 31 equal rppd segments of 6.16 um above 1060.07 um of rppd and 14.79 um of rhigh. Code 0 is the lowest tap and code 31 is the top of R2. | 32 | 0.516% of VREF | -8.0% to +8.0% about the middle of codes 15 and 16 |
| Ratio, TRIM_RATIO[2:0] | R0: 7 rppd segments (5.20 um to 3.88 um) above a fixed bottom part of 192.23 um. Code 0 senses the top of R0 (node b) and code 7 the lowest tap. | 8 | 2.257% of the PTAT current | -9.0% to +6.8%, with the nominal design on code 4 |

The ratio taps are placed so that the conductance below the sensed tap grows by the same step from code to code. The PTAT current and the PTAT part that the resistance above the tap adds to branch B both scale with that conductance, so the steps of V(85 C) - V(27 C) are even. The nominal design lands on code 4 and not between two codes, because the residual TC is about 12 ppm/C for every 1% of PTAT error. The step is what the sizing needs to cover the spread, as described under Sizing below.

The rhigh part of R2 lies below tap 0, so its share of the resistance below VREF, and with it the TC of that resistance, changes from tap to tap: from -15.2 ppm/C at code 0 to +12.2 ppm/C at code 31, against code 16. The calibration allows for this, as described below.

`python3 schematics/trim_ladders.py SIZING.toml --out FOLDER` types out schematics/trim_magnitude.sch, trim_ratio.sch and their symbols from the sizing. The committed files are generated and say so. `make` writes them again into build/schematics from the built sizing, and [[rebuilt]] entries hold the two equal. xschem finds the symbols through schematics/xschemrc, which sources the kit's xschemrc and adds the schematics folder.

### Calibration

`python3 -m avegap.calibrate` calibrates one chip and measures it. Under signoff it reads the corner header, the netlist and the run folder from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. On its own, give them with `--header`, `--netlist` and `--folder`, and add `--codes MAGNITUDE RATIO` to measure at fixed codes without calibrating.

The routine follows a tester's steps at 3.3 V:

1. It reads all 32 magnitude taps at 27 C at ratio code 4 in one operating point, since no switch carries current, and picks the tap that puts the flattest box's middle at 0.800 V.
2. At that tap it reads VREF at 27 C and 85 C for each of the eight ratio codes, one temperature sweep each.
3. For each ratio code it predicts the magnitude code that the code will need, by scaling the taps of step 1 with that code's reading at 27 C, and adds the TC change of that tap to the code's V(85)/V(27) - 1. It picks the ratio code whose corrected figure lies closest to the sizing's prediction for the flattest box, -258.1 ppm. Ties go to the code nearer code 4, then to the lower code.
4. It reads the 32 taps again at the chosen ratio code and picks the tap that puts the predicted box middle at 0.800 V. The box is predicted from the two readings and the curvature that the sizing fits to its ideal core.

The whole calibration and the measurement run in one ngspice session in pipe mode, so every reading sees the same mismatch sample. The codes change with alterparam and reset, and ngspice keeps the sample across a reset because the header holds `.option seed`. Every operating point after a reset starts from node sets taken from the last converged reading at 27 C.

The routine then measures the chip from -40 C to 125 C at 3.3 V and from 3.0 V to 3.6 V at 27 C, with IZTC delivering into 1 V, and prints vref_v (lowest and highest), tc_ppm, line_mv_per_v, iztc_tc_ppm, iztc_ua (IZTC at 27 C and 3.3 V), ratio_code and magnitude_code. A reading outside 0.800 V +-20%, a V(85) more than 5% from V(27), an end code, or a magnitude code that differs from its prediction is printed as a note. The routine still prints its figures and exits 0, so a broken chip fails its rows. A failed ngspice run, a reading that cannot be parsed, or sweeps that begin more than 100 uV apart at 27 C and 3.3 V exit 1.

### Sizing

`python3 -m avegap.sizing` recomputes the core from the kit's models by ngspice runs at the design current, and writes the design values that the schematic uses to build/sizing/bandgap_ref_sizing.toml. The unit counts of Q1 and Q2 are parameters (`--q1-units 4 --q2-units 32`, the defaults), and the sizing simulates every unit as its own instance. The committed copy, schematics/bandgap_ref_sizing.toml, is held equal to the built one by a [[rebuilt]] entry, and tests hold the schematic's resistor lengths, its npn units and the trim ladders equal to it. The calibration figures come from a cubic fit of the ideal core's VREF from -40 C to 125 C.

The ratio trim must cover what moves the flattest ratio code from chip to chip and from corner to corner. A constant op-amp offset moves only the magnitude code, so it stays out. Three terms go in:

- The npn spread. The kit gives every npn13G2 instance its own area with a 10% sigma, so dVbe has a sigma of the slope of Vbe against ln I (the simulated one, so the model's nf of about 1.02 is in it) times 0.1 sqrt(1/4 + 1/32).
- The drift of the op-amp offset from -40 C to 125 C, as a share of the change of dVbe. Each mirror of the output stage adds its Vt mismatch times the ratio of its gm/Id to the pair's, and every current-factor mismatch adds itself over the pair's gm/Id. The pair's own Vt mismatch does not drift. gm/Id is simulated for each of the op-amp's devices at -40 C and 125 C, and the kit's mismatch coefficients come from its mismatch file.
- The shift of the flattest PTAT share of the ideal core at the wcs and bcs corners of the passives and the npn, against typ. The shift that points up adds to the side above code 4, and the one that points down to the side below it.

The side above code 4 is three codes and a half step, the side below four and a half steps, and the step is the larger of the two sides' needs over their codes. These figures are from the sizing command as committed:

| Figure | Model | Notes, for comparison only |
|---|---|---|
| VT ln 8 at 300.15 K | 53.78 mV | |
| Vbe of Q1 (four units) at 1.121 uA | 631.7 mV | |
| dVbe/dT of Q1 | -1.525 mV/K | about -2.2 mV/K (Basic principle of the bandgap reference circuit, section 1) |
| dVbe/d(ln I) of Q1 | 26.48 mV | VT = 25.86 mV |
| dVbe of the pair | 55.05 mV | |
| d(dVbe)/dT per unit ln ratio | +0.0926 mV/K | +0.086 mV/K (same, section 1) |
| R1/R0, first order at 27 C | 8.910 | |
| R1b/R0L for the flattest box, ratio code 4 | 8.422 | R3/R1 = 2.3066 belongs to another topology (same, section 1.1) |
| rhigh fraction of R2 | 0.0688 | |
| npn dVbe sigma, 1 + 8 units | 2.809 mV, 5.10% | for comparison |
| npn dVbe sigma, 4 + 32 units | 1.404 mV, 2.55% | |
| op-amp offset sigma, constant | 0.183 mV, 0.33% | moves the magnitude code only |
| op-amp offset drift, 1 sigma | 0.071% | |
| flattest PTAT share at wcs and bcs against typ | +0.26%, -0.89% | |
| 3 sigma of the npn spread and the drift | 7.66% | |
| Needed above and below code 4 | +7.9%, -8.5% | |
| Ratio trim step | 2.257% | set by the side above code 4 |
| Ratio codes, nominal on code 4 | -9.0% to +6.8% | |
| Magnitude trim range and step | +-8.0%, 0.516% | |
| Box TC of the ideal core at the flattest ratio | 2.1 ppm/C | |
| V(85)/V(27) - 1 of the flattest box | -258.1 ppm | |
| Curvature a2 and a3 of V/V(27) about 27 C | -0.0661 ppm/C2, +0.000683 ppm/C3 | |

The corner shift is checked against the schematic by tests/test_calibration_runs.py, which reads VREF at 27 C and 85 C at every ratio code at tt, ss_cold and ff_hot and finds where V(85)/V(27) - 1 meets the sizing's target. The schematic's flattest code moves by +0.19% at ss_cold and -0.81% at ff_hot, against the sizing's +0.26% and -0.89%. The ideal core leaves out the op-amp and the mirror, which account for the rest. Before the 4 + 32 pair, the 1 + 8 pair with a ratio step of 4.314% calibrated to a box of 37.26 ppm/C at worst and 17.52 ppm/C in the median over the same 40 samples (a signoff run of the schematic of that time).

### Simulation settings

The schematic instantiates the kit's npn13G2 units at the kit's self-heating default (selft=1, a thermal resistance of about 11 kK/W for Nx = 1), as the extracted netlist of a layout will carry them. Under the landed two-stage gate drive this default could not be used: ngspice 45 ended Newton's iteration of the operating point in NaN ("The temperature limiting function received NaN") in 8 of 80 samples at tt and ss_cold, and gmin stepping, source stepping and the transient fallback then failed too. Three ways round it were tried then, each a whole signoff run or an 80-sample probe, and each failed:

| Attempt | Failed operating points |
|---|---|
| Newton from the node sets below, as the benches start | 8 of 80 (40 samples at tt and 40 at ss_cold, one op each); in a whole signoff run 9 of 43 calibrations, 3 of 40 startup samples and 1 of 40 mirror samples |
| A supply ramp from 0 V, then Newton from node sets moved to the ramp's end (a whole signoff run) | 3 of 40 startup samples, 2 of 3 trim corners, 19 of 43 calibrations |
| ngspice's transient operating point alone, 300 us in 100 ns steps, no Newton first (a whole signoff run) | 1 of 9 supply points (ff_hot, 125 C) and all 43 calibrations |

Under the single-stage gate drive with degenerated units, Newton from the node sets with selft=1 found the running state in 120 of 120 samples (40 each at tt, ss_cold and ff_hot, outside CI), and a whole `signoff run signoff/bandgap_ref.toml` with selft=1 ended SIGNOFF OPEN with the same rows met as with selft=0, VREF about 65 uV lower and no other figure moved by more than 0.3 us or 0.1 ppm/C. An intermediate version of the change, with tail cascodes and MPC 1 um by 50 um, still stopped one start-up transient (tt sample 6, "Timestep too small" at Q1). The schematic therefore carries the kit's default, and tests/test_selft_default.py checks that, runs tt sample 18 (the sample that failed before, 0.807142 V with the 4 + 32 pair) and measures the self-heating shift at tt: VREF 0.801919 V with selft=1 against 0.801938 V with selft=0, 19 uV. With the 1 + 8 pair, whose Q1 ran four times the current of each unit now, the shift was 65 uV. The sizing code's own npn units keep selft=0, since their currents are ideal and the self-heating shift is far below its resolution.

The benches start their operating points from the block's node sets, schematics/bandgap_ref_nodeset.spice, a view of the block that every bench and `python3 -m avegap.calibrate` include. `python3 schematics/bandgap_ref_nodeset.py build/netlists/bandgap_ref.spice --out schematics/bandgap_ref_nodeset.spice` types it out from plain operating points at tt and 27 C, and a test holds the committed file equal to a fresh one, so run it again after any change of the schematic. Each node set is a parameter, so a deck can move it with alterparam. To use it in your own deck, name the instance xdut, give the supply as a parameter and include the file:

```
.param supply=3.3
Xdut vdd 0 vref vrefgnd iztc ... bandgap_ref
.include schematics/bandgap_ref_nodeset.spice
```

The file also sets the ngspice list variable bandgap_ref_nodes, so that a control section can loop over the nodes. The startup bench sets every node set to 0 V before its supply ramps, so that each ramp starts from the known state at 0 V of supply.

Without the node sets, a plain `op` with signoff's options and start-up line finds the running state at every corner and temperature but one, on the nominal models (no mismatch). `python3 benches/plain_op_study.py` compares it with the operating point started from the node sets, at 3.0 V, 3.3 V and 3.6 V:

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | running state | running state | running state |
| ss (res, cap and npn wcs) | running state | no operating point at 3.0 V, running state at 3.3 V and 3.6 V | running state |
| ff (res, cap and npn bcs) | running state | running state | running state |

The same run with the microvolt benches' tolerances (`--options "reltol=1e-6 vntol=1e-9 abstol=1e-15"`) gives the same table. The mismatch samples were not run this way. A review found a plain operating point at ss_cold that ended at 0.780 V against the running 0.8136 V, which these nominal runs did not reproduce, so include the node sets in every deck that instantiates the block.

signoff/bandgap_ref.toml sets `method=gear rshunt=1e12 reltol=1e-4 itl1=1000 itl2=1000` and, in the ngspice start-up file, `optran 1 1 1 100n 300u 0`. Where the Newton iteration of an operating point fails, ngspice falls back on a transient, whose default of 10 us is too short for the core to settle, so the fallback runs for 300 us. signoff notes each run that needed it. That fallback is a last resort, because its end point is not always a DC solution. With the trim trees in the schematic, a stability run at ss_cold that took its operating point from the fallback read a phase margin of 22 deg, and a fixed_code run at tt read 406 ppm/C from sweeps that began at such a point. The benches that measure microvolts (fixed_code, trim, psrr, noise and the calibration) run at `reltol=1e-6 vntol=1e-9 abstol=1e-15`. At those tolerances Newton can need more than the default 100 iterations, hence itl1 and itl2. The default reltol of 1e-3 leaves VREF up to about 200 uV from the converged value, which is as large as the calibration's V(85) - V(27) target.

The startup bench also sets `trtol=1`. With the default of 7, the 10 us ramp of 4 of the 40 samples stopped with "timestep too small" near 0.54 V of supply, where the trim inverters switch.

### Benches

| Bench | Prints |
|---|---|
| supply | idd_ua with IZTC delivering into 1 V, and startup_ua, the start-up's own current in the running state (sense copy, held copy and the pull-up of the pull-down gate) |
| startup | ramp_1ms_settle_us, then running_vref_v from an operating point started where that ramp ends, then ramp_10us_settle_us and zero_state_settle_us, with kick_gate_v and the final VREF after each transient. Both ramps start from 0 V with every node set at 0 V |
| mirror | ratio_error_pct of I(IZTC) against twice I(VREFGND) |
| stability | phase_margin_deg of the core loop, from the return ratio at pgate with the op-amp inputs held at AC ground (Blackman) |
| fixed_code | vref_v at 27 C and 3.3 V, tc_ppm from -40 C to 125 C, line_mv_per_v from 3.0 V to 3.6 V and iztc_tc_ppm, at the mid codes |
| release | release_pct, the core current at which the start-up lets go, as a share of the running current |
| trim | magnitude_dnl_lsb and ratio_dnl_lsb, each the lowest and the highest step in LSB of the mean step. The magnitude steps are VREF at every code, read through the tap tree in one sweep of the code. The ratio steps are V(85 C) - V(27 C) at each ratio code, one temperature sweep each. `python3 -m avegap.trim` computes the DNL from the deck's readings |
| trimmed | the command `python3 -m avegap.calibrate`: calibrates the corner or sample, then prints vref_v (lowest and highest from -40 C to 125 C), tc_ppm, line_mv_per_v, iztc_tc_ppm, iztc_ua, ratio_code and magnitude_code |
| psrr | psrr_10khz_db, psrr_100khz_db and psrr_1mhz_db, from ac runs with the supply as the source and VREF loaded with 10 pF |
| noise | noise_0p1_10hz_uv, the rms noise at VREF from 0.1 Hz to 10 Hz. The deck stops on a density that is nan or not positive |

The trim bench reads each magnitude code through the tree rather than the ladder's nodes, because a tap that is open between the ladder and its switch leaves the ladder node at its right voltage. The planted fault tests/faults/open_trim_tap.patch opens tap 13 that way, and the trim_magnitude_dnl row catches it.

Settling is the time from the end of the ramp, or from time zero in the forced case, until VREF stays within 1% of the running value. It is clamped at 0 and reads the transient's length when VREF never settles. The forced case also fails when the gate line does not start within 10 mV of VDD, or VREF does not start below 10% of the running value.

tests/test_benches.py runs the startup bench on a stand-in whose VREF settles with a time constant of 2 us once the supply passes 2.5 V. The 10 us ramp reads 6.63 us against 6.79 us by hand (2.5 V at 7.58 us, plus tau ln 100, less the 10 us of the ramp), and the same bench with its band widened to 10% (tests/faults/startup_band_widened.patch) reads 2.13 us and fails that test.

These figures are from `signoff run signoff/bandgap_ref.toml` on the schematic (SIGNOFF OPEN), before any layout, with the 4 + 32 npn pair, the re-sized ratio trim and the 48 um NMOS diodes, and the npn units at the kit's self-heating default:

| Row | Limit | Worst | Where |
|---|---|---|---|
| supply, supply_mc | at most 40 uA | 35.05 uA, 32.67 uA | ff_hot at -40 C, tt sample 14 |
| startup_ramp_10us, _mc | at most 50 us | 15.11 us, 12.36 us | ff_hot, tt sample 24 |
| startup_ramp_1ms, _mc | at most 50 us | 0 us, 0 us | every run |
| startup_zero_state, _mc | at most 50 us | 16.88 us, 11.88 us | ff_hot, tt sample 12 |
| startup_off, _mc | at most 0.1 V | 6.6 mV, 3.7 mV | ff_hot, tt sample 12 |
| mirror, mirror_mc | -2% to 2% | 0.0045%, 0.40% (3 sigma) | ss_cold, tt |
| stability (own, printed) | at least 45 deg | 62.09 deg (64.84 at tt, 67.36 at ff_hot) | ss_cold |
| startup_release (printed) | 60% to 85% | 65.1% (72.1% at tt, 70.8% at ss_cold) | ff_hot |
| startup_current (printed) | none | 3.69 uA to 4.42 uA (4.05 at tt, 12.8% of the supply current) | the three corners |

VREF is an unbuffered tap of R2, so a larger capacitance on it slows the start-up and can take the settling past its limit.

After calibration, the same run gives:

| Row | Limit | Worst | Where |
|---|---|---|---|
| vref, vref_mc | 0.792 V to 0.808 V | 0.7977 V to 0.8019 V; 0.7973 V to 0.8033 V | corners; 40 samples |
| tc, tc_mc | at most 60 ppm/C | 17.19 ppm/C; 18.37 ppm/C | ff_hot; tt sample 1 |
| line, line_mc | at most 2 mV/V | 0.217 mV/V; 0.192 mV/V | ss_cold; tt sample 35 |
| trim_magnitude_dnl | -0.5 to 0.5 LSB | -0.00026 to +0.00023 LSB | tt |
| trim_ratio_dnl | -0.5 to 0.5 LSB | -0.013 to +0.012 LSB | ss_cold |
| iztc_tc (printed) | at most 60 ppm/C | 34.21 ppm/C (27.66 at tt) | ff_hot |
| psrr (printed) | at least 40 dB | 53.29 dB (53.87 at tt, 54.23 at ff_hot) | ss_cold |
| psrr_100khz, psrr_1mhz (printed) | none | 38.67 dB to 38.79 dB; 38.52 dB to 39.06 dB | the three corners |
| noise (printed) | none | 13.48 uV to 18.31 uV (15.44 at tt) | the three corners |
| noise_0p1_10hz_uv (own, printed) | at most 20 uV | 18.31 uV | ff_hot |

| Corner | Ratio code | Magnitude code | Box TC | IZTC box TC |
|---|---|---|---|---|
| tt | 4 | 16 | 1.71 ppm/C | 27.66 ppm/C |
| ss_cold | 4 | 13 | 5.37 ppm/C | 24.86 ppm/C |
| ff_hot | 4 | 18 | 17.19 ppm/C | 34.21 ppm/C |

Over the 40 samples the box TC has a median of 9.14 ppm/C and a highest of 18.37 ppm/C, with ratio codes 2 to 6 (fourteen samples on code 4) and no end code. With the 1 + 8 pair the same samples gave a median of 17.52 ppm/C and a highest of 37.26 ppm/C, with one sample at the end code 7. What is left is mostly half the ratio step, at about 14.5 ppm/C for every 1% of PTAT error on this schematic. ff_hot has the largest box of the corners because its flattest code sits at about 3.6, between codes 3 and 4. The line regulation is about 26 times that of the two-stage op-amp that came before (0.0068 mV/V), because the single stage has about 60 dB of loop gain at 1 Hz, and it stays a ninth of its limit.

IZTC is trimmed for its temperature coefficient only. Its value follows the rppd sheet resistance, which no trim corrects, and it moves with the ratio code that the calibration picks. The same run gives, at 27 C and 3.3 V after calibration (iztc_ua of the trimmed bench):

| Where | IZTC |
|---|---|
| tt | 4.998 uA |
| ss_cold (rppd wcs) | 4.567 uA |
| ff_hot (rppd bcs) | 5.536 uA |
| 40 samples at tt | 4.950 uA to 5.045 uA, mean 5.002 uA, sigma 0.022 uA |

So a user of IZTC, and the bias bank that copies it, must allow for -8.6% to +10.7% about 5 uA over the corners, and for about 0.5% sigma between chips.

At the drawn mid codes, before calibration, the fixed_code bench in the same run gives:

| Corner | VREF at 27 C | Box TC | IZTC box TC | Line |
|---|---|---|---|---|
| tt | 0.8019 V | 1.71 ppm/C | 27.67 ppm/C | 0.179 mV/V |
| ss_cold | 0.8132 V | 3.63 ppm/C | 24.86 ppm/C | 0.221 mV/V |
| ff_hot | 0.7906 V | 16.24 ppm/C | 34.22 ppm/C | 0.141 mV/V |

tests/test_calibration_runs.py holds trimmed against fixed_code at tt at the same codes (16 and 4), within 5% on VREF, box TC, line regulation and IZTC box TC (1.7074 against 1.7068 ppm/C at tt). It also checks that a reset keeps the mismatch sample, that the nominal design calibrates to code 4 within 5 ppm/C of the best continuous ratio (1.71 ppm/C, with the best continuous ratio on code 4 itself), and that the routine's ratio choice equals a search over all eight codes, each trimmed in magnitude and measured over the whole box, at seeds 1, 2, 3 and 6 (codes 4, 5, 4 and 2). None of them ends at an end code, and neither does seed 24, which picked code 7 before the 4 + 32 pair and picks code 6 now. A search of seeds 25 to 224 found no flattest code past code 0 or code 7, so this is the listed miss avegap:miss:brute_force_end_code. The end-code path is covered by a chip whose bottom of R0 is drawn 10% long, where the routine and the search both pick code 7. Over those 200 seeds the flattest ratio code has a sigma of 2.52% of the PTAT current, against the sizing's npn term of 2.55%. tests/test_noise_estimate.py holds the noise figure against two hand estimates at tt. The first, from the op-amp input pair and the resistors, reads 9.72 uV against the bench's 15.44 uV, 1.59 times below and within the factor of 2, because the pair gives 40% of the noise power. The second adds the mirror units MB, MR and MA and the op-amp's output-stage mirrors (M3, M3C, MP3, MP3C, M4, M4C), each device's drain noise taken from the kit's model for that device alone at its operating point (a mirror unit with its degeneration resistor) and carried to VREF by the circuit's equations (MB into the sensed branch, MR into R2, MA into node a, the op-amp's mirrors referred to the input by the pair's gm), and reads 15.31 uV against the bench's 15.44 uV. tests/test_psrr_transient.py puts a 10 mV, 10 kHz ripple on VDD at tt and reads VREF's ripple after 1 ms of settling: 20.25 uV, or 53.87 dB, against the psrr bench's 53.87 dB. tests/test_startup_current.py holds startup_ua to the current of the sense resistor RS1 plus the pull-up, by Kirchhoff's law at the sense node. tests/test_noise_band.py runs the noise bench on a stand-in whose density at VREF is known (thermal and 1/f noise of a divider), 1.3397 uV against 1.3383 uV by hand, so that the deck's band of 0.1 Hz to 10 Hz is held.

The rows stay on signoff/pending until the layout is drawn, because signoff meets a row only on the extracted netlist. The stability row is the project's own and is printed as a stretch row, since the locked pending list takes no new row for it.

## Repository

| Folder | Contents |
|---|---|
| avegap/ | the Python package |
| schematics/ | the reference's schematic and node sets and the scripts that type them out, the trim ladders, and the scripts that type out the arrays' netlists |
| benches/ | ngspice decks, and the command benches and studies in Python |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | unit tests, cases (tests/cases), planted faults (tests/faults) |
| doc/ | design review table, the gate-drive study and CI timing |

GDS, waveforms and extraction output stay in build/ and are never committed.
