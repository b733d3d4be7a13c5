# cell11t

cell11t is the decoupled-read 11T bitcell: a 6T write latch (M1 to M6) and a read port (M7 to M11) that only ever loads Q and QB with gates. It is drawn from the primitives in blemra/prim with every transistor an SG13_dev PCell, and its schematic is written from schematic/cell11t.spice.

## Ports

| port | direction | layer | description |
|---|---|---|---|
| WL | input | Metal2, horizontal | write wordline, active high |
| BL, BLB | inout | Metal3, vertical | write bitlines |
| RWL | input | Metal2, horizontal | read wordline, active high |
| RBL | output | Metal3, vertical | read bitline, precharged high, pulled low for a stored 0 |
| VDDA | supply | Metal1 rail at the top edge | array supply, 1.2 V active and 0.6 V in retention |
| VSS | ground | Metal1 rail at the bottom edge | ground and substrate |

Q, QB, N, G8 and G9 are labelled on Metal1, so benches can probe them on the extracted netlist and under a layout fault.

## Floorplan

The devices stand in three rows between the VSS rail (y = 0) and the VDDA rail (y = pitch height). Each rail is centred on the cell's edge and carries a tap under it (a P+ substrate tie under VSS, an N+ well tie under VDDA), so a neighbour mirrored about that edge shares the rail and its tap. The substrate tie runs the cell's whole width, and its contacts keep half of Cnt.b from the left and right sides, so that the ties of two cells side by side are Cnt.b apart. With Cnt.c alone at the sides, the kit's deck found 54 Cnt.b errors between the ties of neighbouring cells and strap columns in the first core8x8.

| row | left to right |
|---|---|
| P (top, pmos in the n-well) | BL, M5, Q; then Q, M1, VDDA, M3, QB; then QB, M6, BLB |
| A (middle) | G8, M7, Q; then Q, M2, VSS, M4, QB; then QB, M10, G9 |
| R (bottom) | VDDA, M8, N; a gap for the latch's VSS; RBL, M11, N, M9, VSS |

The latch is one CrossPair. Each of its gates runs as one poly line from the nmos to the pmos, and the two cross-coupling wires use separate Metal1 tracks between rows A and P. The latch's VSS column drops straight to the rail through the gap in row R, so N crosses it on a Metal2 bridge under row R. M8's drain climbs to the VDDA rail on Metal3. M11 has no wordline contact of its own; a poly bar joins it to M10's, because the two would sit closer than the Via1 spacing.

Devices that meet on a net share their source or drain pad only when their widths are equal. Where the widths differ, the step in the shared diffusion falls 0.04 um from a gate: a probe with the pads of a 0.4 um and a 0.5 um PCell forced to overlap gave two Gat.d errors in the kit's deck. MosStack therefore sets such devices apart and bridges them on Metal1.

The bridge is only as high as the shorter of the two contact columns it joins, and it is centred on the row. The Via1 landings of the N bridge are 0.21 um wide on 0.16 um columns, so the Metal1 stub from each landing runs up to the row's centre line and merges with a bridge from M11 to a shorter M9. When the stub stopped at the column's foot, its ledge sat 0.13 um under the bridge of a narrow M9 and failed M1.b.

The generator takes the PCell outlines from a footprint model in blemra/tech.py, which tests/test_prim.py compares with the kit's PCells from 0.15 to 2.0 um. Note that the Metal1 of a contact column is as high as the channel but never under 0.26 um, so dog-bones of 0.27 to 0.29 um have taller columns than the narrower ones.

## Size

The widths come from the sizing study (doc/sizing.md) and are committed in tests/cases/sizes_cell11t.json:

| device | M1, M3 | M2, M4 | M5, M6 | M7 | M10 | M8 | M9 | M11 |
|---|---|---|---|---|---|---|---|---|
| sized width (um) | 0.33 | 0.34 | 1.03 | 0.62 | 0.40 | 1.01 | 1.25 | 0.61 |
| first sizes (um) | 0.15 | 0.40 | 0.30 | 0.15 | 0.15 | 0.30 | 0.50 | 0.50 |

Every length is 0.13 um. The pitch is 4.39 um by 5.795 um, or 25.4 um2 (4.51 um by 4.265 um, 19.2 um2, at the hand-set first sizes, which tests/cases/sizes_first.json keeps). The bounding box, which signoff reports as cell11t.area_um2, also holds the half of each rail and tap that lies outside the pitch, the n-well around the tie, and the pSD around the substrate tie: 28.3 um2 in `signoff run signoff/sram11t.toml` (22.1 um2 at the first sizes). That misses the 20 um2 stretch row, which is listed in signoff/pending.

The generator places every row and routing level from the eight widths, so a new sizes file moves the rows rather than breaking the layout. The sizes loader refuses a width outside the sizing range of 0.15 to 2.0 um, and the generator must draw a clean cell for every set inside it.

`JOBS=4 benches/studies/layout_sizes.sh` draws the cell and core8x8 for ten random width sets over the whole range (seed 23) and for the four cases in tests/cases/layout, and runs `signoff run signoff/sram11t.toml --only drc,lvs` on each. All fourteen pass both checks on both cells (run with JOBS=8 after the tie contacts moved, 2 min 42 s). The cases are the three sets that failed M1.b in row R and a pull-up of 0.28 um that failed M1.b in row P, each before its fix.

## Benches

The benches are ngspice decks in benches/ that signoff runs on the extracted cell at all 15 corners, or at the corners their row names. `python3 -m blemra bench NAME --corner ss --temp 125` runs one of them on the schematic.

- **snm** sweeps each storage node through a 1 mohm resistor in hold (WL = RWL = 0) and in read (RWL = RBL = VDD), and benches/snm_post.py gives each butterfly's smaller Seevinck noise margin.
- **write** holds WL at VDD and gives each side its own DC sweep. One cell holds Q = 1 and has BL pulled down, the other holds QB = 1 and has BLB pulled down. The other bitline first rises from 0 V, which writes the 1, and then stays at VDD while the pulled bitline falls in 1 mV steps. write_margin_mv is the smaller side's highest bitline voltage at which the cell has flipped. The two sides run as separate sweeps, because when one cell flips ngspice may solve the operating point again from scratch and throw a second cell in the same sweep into either state.
- **drv** bisects VDDA on a 5 mV grid in one ngspice run, with BL and BLB at opposite full levels and RBL at 1.2 V, as the sleeping tile holds them. Each trial cuts the latch open at Q: one copy of the cell has Q forced and gives QB = f(Q), and a second copy has QB forced to that value and gives Q = g(f(Q)). Both states exist when g(f(x)) - x falls more than 1 mV below zero and later rises more than 1 mV above it. drv_mv is the lowest grid point at which both states remain, for the worse polarity, so the true figure lies up to 5 mV lower.
- **leak** runs six cells in one transient, one for each state (Q = 0, Q = 1, and the state a read 0 leaves) and each bitline polarity. Each state is written, and for the read-0 cells read, at 1.2 V. VDDA then falls to {vdd}, which the hold_leakage row sets to 0.6 V, while the periphery stays at a fixed 1.2 V. BL and BLB sit at opposite full levels and RBL stays precharged. Each cell's figure is the current that its sources deliver, averaged from 50 to 50.5 us. The wait is long because the falling VDDA couples G8 about 75 mV below ground, and G8 recovers by leakage alone. hold_leak_na is the worst state, each state taking its worse polarity. The wait runs with a 10 ns maximum step, and a source with no load puts a breakpoint every 0.1 ns through the write, the read and the VDDA fall. A run takes about 4 s of one core, against 5 minutes with a 0.1 ns step, and its figures agree with that run within 0.5 % at tt_27 and ff_125 (benches/studies/leak_step.md).
- **disturb** runs two cells, one reading 0, being written to 1 and reading 1, the other the mirror sequence. RWL stays low during the write, so G8 and G9 enter the second read holding the first data. Each RBL is precharged by a kit pmos (1/0.13 um) and carries 17 fF. flips counts the cells that end the second read with their data lost, and disturb_margin_mv is the smallest Q - QB, in the sense of the written data, from the second RWL rise to the end of the run.
- **column** (benches/column.sp) is the sizing copy of the read bench, which `blemra size` runs until arr8x8 and its read bench exist. It holds two 8-row columns of cell11t on one selected row. Each column has a 1/0.13 um precharge pmos, a skewed sense inverter (1.2 and 0.15 um) driving SENSE, a 0.15/2 um keeper gated by SENSE and an output inverter to DOUT with 5 fF, all fed from {vdd}. RBL carries the junctions of its eight cells, the periphery and rbl_wire, which the runner must set with `.param rbl_wire=...` because the deck has no default. Column A reads 1, is rewritten to 0 and reads 0 while the other rows hold 1, the slowest read 0 (DR3). Column B runs the mirror history while the other rows hold the state a read 0 leaves (R4). Every RWL pulse lasts the 5 ns read window. The deck prints rbl_100mv_ps (RWL at half supply to RBL 100 mV below the precharge level), dout_ps (to DOUT falling through half supply), rbl_dip_mv (column B's largest drop below the precharge level, or 0) and two error counts. The precharge level is the lower of VDD and RBL at the RWL rise. dout_errors samples DOUT as RWL falls, and dout_errors_guard at 85 % of the window. A read 0 that starts with DOUT already low counts as an error. The two times are left out when they do not happen within the window, and a run in which the RWL pulse or a sample cannot be measured exits with status 1 and prints nothing.

## Figures

From `signoff run signoff/sram11t.toml` on the extracted layout of the sized cell, with the first sizes beside it:

| figure | sized cell | corner | first sizes | corner |
|---|---|---|---|---|
| read SNM, smallest of 15 corners | 429.3 mV | ff_125 | 419.0 mV | ff_125 |
| read SNM, largest of 15 corners | 526.0 mV | ss_m40 | 525.4 mV | ss_m40 |
| read SNM over hold SNM | 100 % | every corner | 100 % | every corner |
| read SNM, mean minus 3 sigma of 40 mismatch samples | 496.4 mV | tt_27 | 452.3 mV | tt_27 |
| write margin, smallest of 15 corners (both sides alike) | 510 mV | sf_m40 | 327 mV | sf_m40 |
| write margin, largest of 15 corners | 720 mV | | 498 mV | fs_125 |
| data retention voltage, worst of 15 corners | 180 mV | fs_125 | 180 mV | fs_125 |
| data retention voltage, best of 15 corners | 90 mV | | 70 mV | ff_m40 |
| hold leakage at VDDA = 0.6 V, worst state | 86.3 pA | tt_27 | 29.5 pA | tt_27 |
| cells that lose their data in the disturb sequence | 0 | every corner | 0 | every corner |

signoff prints the corner of the worst figure only, so the corner of a largest or best figure is left blank on the sized cell. The tile's read figures are in doc/arr8x8.md (The read). The sizing column's are in the sizes file: 688.9 ps to 100 mV of RBL swing at ss_m40 and no DOUT error at any corner.

Read SNM equals hold SNM within a fraction of a mV, because the read port only adds the gates of M8 and M9 to Q and QB. With Q shorted to N (tests/faults/q_short_n.patch), M11 pulls Q toward RBL during a read. On the cell of the committed sizes the ratio falls to 66.3 % at ss_125, while read SNM itself stays at 276.3 mV at fs_125 (51.3 % and 203.1 mV at the first sizes).

With the pull-up pair four times wider (tests/faults/pullup_wide.patch sets M1 and M3 to 1.32 um), the cell of the committed sizes still writes with 383 mV of margin at sf_m40, so the write_margin row does not catch the fault. At the first sizes (0.60 um) it fell to 193 mV at sf_m40. The much wider access pair of the present latch (1.03 um) makes it easier to write. On the extracted first sizes at tt_27 and 0.6 V, the state left by a read 0 leaked 29.5 pA against 29.1 pA for the plain Q = 0 state, with G9 still at 445 mV after 50 us.

### Column deck

The column deck is not part of the sign-off configuration. `.venv/bin/python benches/studies/column_corners.py` runs it on the schematic with rbl_wire = 6.2 fF, at the first sizes and with M10, M9 and M11 at 0.5, 0.8 and 0.3 um (the other widths as first set). One run at ss_m40 takes about 2.5 s of one core.

| sizes | corner | rbl_100mv_ps | dout_ps | dout_errors | dout_errors_guard | rbl_dip_mv |
|---|---|---|---|---|---|---|
| first | ss_m40 | 1068.2 | 4276.6 | 0 | 1 | 13.3 |
| first | tt_27 | 270.7 | 833.8 | 0 | 0 | 15.5 |
| first | ff_125 | 117.4 | 378.4 | 0 | 0 | 38.4 |
| wider | ss_m40 | 609.1 | 1970.3 | 0 | 0 | 10.1 |
| wider | tt_27 | 200.2 | 590.9 | 0 | 0 | 37.1 |
| wider | ff_125 | 97.8 | 309.2 | 0 | 0 | 81.2 |

Releasing the precharge lifts RBL by about 50 mV through the pmos overlap, the rising RWL adds some 10 mV through M11, and the keeper hardly pulls either back, so RBL stands 55 to 61 mV above VDD at the RWL half-supply point in every one of these runs. Both RBL figures are therefore counted from the lower of VDD and RBL's level at the RWL rise, so that the lift is never taken for swing. Counted from the level at the RWL rise instead, the first sizes read 785 ps at ss_m40, about a quarter faster. With `--rbl-wire 17f` the deck gives 1418 ps at ss_m40 on the first sizes (DOUT does not fall within the window, so dout_errors is 1) and 791 ps on the wider set, against 1389 and 767 ps from benches/studies/read_column_mismatch.sp on that load, which measures to a fixed 1.1 V. The dip of the mirror history on the first sizes at 17 fF is 19.0 mV at ff_125, against the 17 mV of the review of the first landing (R4).
