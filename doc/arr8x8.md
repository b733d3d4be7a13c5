# arr8x8

arr8x8 is the 8x8 tile of the first release: 64 cell11t bitcells, one column periphery cell (colper) under each column and the supply switch (pswitch). `blemra array cell11t --rows 8 --cols 8 --header -o build/arr8x8.gds` draws it and writes its netlist to build/spice/arr8x8.spice. The core core8x8, colper and pswitch are also drawn and signed off as cells of their own.

## The tile

### Floorplan

The core is drawn into the tile by the same Tiler as core8x8, with its strap columns and its own P+ guard ring. From the bottom up the tile holds:

- the periphery row, one colper at the x of each column, 1.0 um below the core's ring. The core's BL, BLB and RBL lines run straight down on Metal3 into the colpers. Across the three strap columns the tile carries colper's Metal1 and Metal2 lines (VSS, VDD, PRE_N and the sides of the n-tap rings), so that the row's rails are continuous;
- the core, as in core8x8 below;
- the VDDA bus, 1.2 um of Metal2 across the tile 0.6 um above the core's ring. The three VDDA straps of the core climb to it on Metal3 and join it with Via2;
- pswitch at the right, whose own VDDA bar is part of the bus.

A Metal3 riser 1.0 um wide runs up the right side between the core's ring and the outer ring, and carries VDD from the periphery's rail to the switch's VDD rail. A closed P+ tap ring encloses everything 0.6 um outside it. Every VSS rail of the core, the periphery's VSS rail and the switch's VSS rail join it on Metal1. Each n-well region of the periphery is enclosed by its own n-tap ring (colper's on VDD, pswitch's on VDD and on VDDA).

### Ports

| port | direction | layer | where |
|---|---|---|---|
| WL[7:0], RWL[7:0] | input | Metal2 | out across the left side of the outer ring, at each row's height |
| DIN[7:0], DOUT[7:0] | input, output | Metal3 | out across the bottom of the outer ring, under their colper |
| PRE_N | input | Metal2 | the periphery row's line, out across the left side |
| SLEEP | input | Metal3 | the switch's line, out across the top |
| VDD | supply | Metal3 | the riser on the right side |
| VRET | supply | Metal3 | the switch's 0.5 um line, out across the top |
| VSS | ground | Metal1 | the outer ring |

VDDA, BL, BLB and RBL are inner nets. The top cell labels only the ports above; the cells keep their own labels for probes (Q, QB, N, G8 and G9 of each bitcell, SENSE of each colper, GH and GR of the switch).

### Size

At the committed sizes the tile is 44.58 um wide and 69.34 um high, 3091.0 um2 (arr8x8.area_um2), or 48.3 um2 per bit. The core takes 1985.7 um2 of it (31.0 um2 per bit). The periphery row adds 9.1 um of height and the VDDA bus and switch 10.4 um. The area to the left of the switch, about 22 um by 9 um, is empty.

### Sign-off

signoff finds no DRC violation in arr8x8 without its density rules (the tile's fill is still to come, `blemra:density` in signoff/pending), matches all 812 devices and 37 ports with their sizes, and extracts 643.3 fF of wiring, 129.8 fF more than core8x8.

### The supply switch in the tile

The header's eight 1 um fingers are sized for a full-row write and for the wake. On the tile schematic, a write that flips all eight bits of a row drops VDDA by 41 to 46 mV at seven corners, inside the 60 mV of our own row vdda_droop (37 to 41 mV on the extracted tile, below), and VDDA is back within 20 mV of VDD 0.39 to 0.64 ns after SLEEP falls (benches/studies/header_droop.md). The 2 um retention switch pulls VDDA down to VRET within 20 mV 2.0 to 5.8 ns after SLEEP rises there. In the extracted pswitch the header's gate rises 192 to 299 ps before the retention switch's gate falls, and the retention gate rises 213 to 325 ps before the header's falls (benches/studies/pswitch_edges.md).

### The sleep point

benches/sleep.sp finds the DC point of the extracted tile with SLEEP high, VRET at 0.6 V, every wordline low, PRE_N high, DIN at 0xAA and a checkerboard stored in the latches (case S2 of the design review). It prints VDDA's distance from VRET, what VDD and VRET deliver, the latches that lost their data and the columns whose DOUT is not high. Four rows of our own in signoff/sram11t.toml hold them at every corner: sleep_offset (at most 20 mV), sleep_data and sleep_rbl (none), and sleep_vret (VRET delivers at least 0 nA). The system's retention rail is a regulator that is not assumed to sink current, so a VDDA that the header's off current lifted above VRET would drift up during a long sleep. The sleep current is what the two supplies deliver, a supply that sinks counted as 0, and it is a stretch row at tt_27. A path from VDD into VRET therefore shows as what VDD delivers, not as the small difference of the two signed currents.

In `signoff run signoff/sram11t.toml` on the committed sizes (the clean-clone CI run of 8fd0fcc) every latch and every RBL held at all 15 corners, the offset stayed under 1.6 mV, and VRET sourced at least 0.048 nA (ss_m40):

| corner | VDDA from VRET (mV) | from VDD (nA) | from VRET (nA) | together (nA) |
|---|---|---|---|---|
| tt_27 | 0.010 | 3.147 | 2.147 | 5.294 |
| ss_m40 | 0.0006 | 0.119 | 0.048 | 0.167 |
| ss_125 | 0.085 | 22.01 | 15.37 | 37.38 |
| ff_125 | 1.595 | 771.2 | 655.8 | 1427.0 |
| sf_125 | 0.298 | 194.3 | 101.8 | 296.1 |
| fs_125 | 1.063 | 218.4 | 242.7 | 461.1 |

VRET sources current at every corner, so the header's off current never exceeds what the cells draw. The planted fault tests/faults/header_on.patch ties the header's gates to VSS in the generator and the template alike. VDD then drives VDDA against the retention switch, VDDA stands 523 to 534 mV above VRET and VRET sinks 223 to 384 uA, so both of its entries, against sleep_vret and sleep_offset, are caught at all 15 corners. The cell of the present sizes leaks about twice as much as that of the study before this specification (2.918 nA at tt_27 and 866.3 nA at ff_125 then), because its read path and access pair are wider.

G8, G9 and N float on leakage alone, and at the cold corners Newton's steps on them never settled within the default 1 uV tolerance for long (3394 iterations at ss_m40, and none in 5000 with the retention switch driven wrong). When Newton gave up, gmin stepping ended on the metastable point of every latch (Q and QB at 305 mV) and sleep_data failed with all 64 latches. The bench now allows 0.1 mV (vntol) and 500 iterations, and the clean tile settles in 30 to 52 iterations at every corner. benches/studies/sleep_convergence.md compares both forms at tt_27, ss_m40 and ff_125, clean and under both faults that target the bench: every figure agrees within 0.05 % and every count exactly, and the runs at ss_m40 take 3 s instead of 146 s clean and 497 s under the wrong sense.

tests/test_sleep.py checks the tt_27 figures of the last `signoff run` against the sum of one-piece simulations of the extracted cells at the same bias: 64 bitcells in the checkerboard's states, eight colpers, the switch alone and a one-device run of the header's eight fingers. The header's off current flows into VDDA and is spent in the cells, so it moves current from VRET to VDD and leaves the total alone. The test allows 15 % on each supply and on the total.

### The read

benches/read.sp reads the extracted tile at every corner. The latches start on 0x55 in every row, and the operating point is taken with every RWL high, so every row is left as a finished read leaves it. Rows 0 and 7, the rows nearest to and farthest from colper, are then each rewritten with 0xAA, read, rewritten with 0x55 and read again. In every column one of the two reads is a read 0 after a read 1 and a rewrite, the slowest read 0 (DR3), and the other a read 1 with G9 still high from a read 0, the largest RBL dip (R4). Neighbouring columns read opposite data, so each RBL's neighbours move the other way.

| timing | value |
|---|---|
| read window (RWL width) | 5 ns, the read time |
| PRE_N released before RWL rises, and applied again after it falls | 0.1 ns |
| WL pulse, and from WL falling to the next RWL rising | 1 ns, 1 ns |
| load on each DOUT | 5 fF |

benches/read_post.py judges the 32 reads from the waveforms:

- rbl_100mv_ps, the worst time from RWL at half supply to RBL 100 mV below its level at that moment, or below VDD where the precharge's release has lifted it higher;
- dout_errors, the reads whose DOUT is not the written bit when RWL falls, or was already low when it rose;
- rbl_dip_mv, the largest dip of RBL during a read 1;
- energy_fj, the charge drawn from VDD over one read's cycle (from the precharge's release to 1 ns after it is applied again) times VDD over eight bits, the largest of the 32 reads' words. Every word read holds four 0s and four 1s.

The post script takes the written word from DIN during each row's last WL pulse, and it refuses a run in which a tested cell does not hold that word when it is written again or read, because such a cell was never taken through the history that the bench claims. That check found the first form of the bench wrong at ss_m40. It took the operating point with every WL high, and the cells of a column settled on the other data against colper's driver, so four columns read 0 after a read 0 instead. The latches now start on their word from a .nodeset with every WL low.

A finer step is held for 0.4 ns after each tested RWL rise. In a step study on the extracted tile at tt_27, on the sizes before the present study, the figures moved by under 0.1 % against 5 ps steps around both edges of every read, and the 0.1 ns step alone made the dip 3 % shallower and the swing 1 % faster.

In `signoff run signoff/sram11t.toml` on the committed sizes every one of the 32 reads gave the written bit at every corner (read_correct). The worst swing is 630.6 ps at ss_m40, against the 1000 ps of rbl_swing:

| corner | RBL 100 mV (ps) | worst read | RBL dip (mV) | energy (fJ per bit) |
|---|---|---|---|---|
| tt_27 | 210.3 | row 7, column 7 | 86.9 | 30.73 |
| tt_m40 | 294.7 | row 7, column 7 | 64.2 | 30.60 |
| ss_m40 | 630.6 | row 0, column 7 | 37.8 | 30.47 |
| ss_27 | 391.0 | row 7, column 7 | 59.3 | 30.21 |
| sf_m40 | 415.7 | row 0, column 7 | 50.4 | 30.91 |
| ff_125 | 102.6 | row 7, column 7 | 155.9 | 34.70 |
| fs_125 | 127.8 | row 0, column 0 | 193.8 | 32.84 |

The other eight corners lie inside these. Rows 0 and 7 differ by under 1 %, because the extraction holds no wire resistance. The columns that read 0 after the operating point's read 1 and those that read 0 after a transient read 1 differ by some 4 % at ss_m40, since the operating point leaves G9 at a different level.

The dip of a read 1 grew with the read path. Over the 15 corners it runs from 37.8 to 193.8 mV, against 46 to 187 mV in the sizing column and under 20 mV on the first sizes (R4). The likely cause is M9, now 1.25 um wide, which pulls RBL harder until M10 discharges G9. The worst, at fs_125, still leaves RBL some 350 mV above the sense inverter's trip point (656 mV at tt_27, tests/test_colper_levels.py).

The energy of a word is about 30 fJ per bit at every corner but the hot fast ones (30.73 fJ at tt_27). A figure from the parts of the cycle: each RBL that reads 0 is pulled down fully within the 5 ns window and recharged through the precharge, about 14 fF (10.5 fF of wire and the junctions and gates on it) at 1.2 V, so four columns draw 67 fC. SENSE and DOUT of those columns switch twice with about 7 fF, another 40 fC. At 1.2 V over eight bits that is 16 fJ per bit. The other 15 fJ are not broken down here. The likeliest part is the crowbar current of the sense inverter while its input falls slowly through the trip point.

The sizing column reads 688.9 ps at ss_m40 on the committed sizes (the sizes file), 9.2 % slower than the tile, and tests/test_read_tile.py holds the two within 10 %.

### Operating modes

The tile is either active, with VDDA on VDD through the header, or in retention, with VDDA on VRET through the retention switch. The periphery stays on VDD in both. The timing below is what the pattern and wake benches drive, and what the datasheet will state.

| mode | SLEEP | WL, RWL | PRE_N | VDDA |
|---|---|---|---|---|
| active | low | one line at a time | low between reads | VDD through the header |
| entry | rises after the last access | low | high | falls to VRET within the least sleep time |
| retention | high | low | high | VRET |
| wake | falls | low until the wake time | high until the wake time | rises to VDD |

| timing | value |
|---|---|
| write: DIN held from 0.5 ns before WL rises to 0.5 ns after it falls, WL pulse | 1 ns |
| read: PRE_N low before the read, then released 0.1 ns before RWL rises | 0.9 ns |
| read window (RWL width), the read time | 5 ns |
| last WL or RWL falling to SLEEP rising, PRE_N high from 0.5 ns before SLEEP | 1 ns |
| least sleep time, SLEEP rising to SLEEP falling | 15 ns |
| wake time, SLEEP falling (half swing) to the first precharge | 2 ns |
| first read after a wake, SLEEP falling to the end of its read window | 7.925 ns |

WL, RWL and PRE_N stay inactive while SLEEP is high and until the wake time has passed. The least sleep time covers the entry at every corner (9.43 ns at ss_m40 is the longest, below), and the wake time covers VDDA's return to within 20 mV of VDD at every corner with about twice the margin (the wake table below).

Every figure and time in this document outside this paragraph holds at VDD = 1.2 V, and no supply tolerance is characterised. At ss_m40 a read 0 fails to finish within the 5 ns read window with VDD 10 % low (1.08 V). In the read bench on the extracted tile at that supply, all 16 reads of a 0 leave DOUT high at the end of the window. At 1.14 V every read is right, but RBL needs up to 1081 ps for 100 mV of swing, past the 1000 ps of rbl_swing. Both figures come from `signoff sim signoff/sram11t.toml read --corner ss_m40 --at vdd=1.08,1.14` on 4d5fc62.

### The pattern test

benches/pattern.sp is typed out by benches/pattern_deck.py from its schedule, and runs on the extracted tile at the six corners of the locked rows pattern_errors and pattern_bits (tt_27, ss_m40, ss_125, ff_125, sf_m40 and fs_125):

- The operating point starts every latch on the inverse of its row's background word, with every RWL high as after a read. The background write then writes all eight rows one at a time, each with its own word, so all 64 bits flip through the header.
- 16 write and read cycles alternate between rows 0 and 7, each with a new word (0x55, 0xAA, 0x33, 0xCC, 0x0F, 0xF0, 0x96 and 0xFF on row 0, 0xA5, 0x5A, 0xC3, 0x3C, 0x99, 0x66, 0x69 and 0x00 on row 7). Every bit of both rows is written to 0 four times and to 1 four times, and the generator refuses a schedule in which any bit is written to 0 or to 1 fewer than twice.
- The last cycles read 0xFF from row 0, then 0x00 from row 7 (a read 0), and row 0 is rewritten to 0x00 without a read. Row 0 therefore enters the sleep after a read 1 and a rewrite, with G9 low, and row 7 after a read 0, with G9 high (RP3).
- PRE_N goes high and SLEEP rises 0.5 ns later. SLEEP stays high for the least sleep time and 1 us, so VDDA stays within 20 mV of VRET for at least 1 us. The post script refuses a run in which it does not.
- At the wake time every row is read back, row 0 first.

benches/pattern_post.py rebuilds what each row holds from DIN during each WL pulse, and refuses a run in which two accesses overlap, an access or the precharge falls inside the sleep, or the data end within 1 ns of the last access. It prints:

- bit_errors, every DOUT that is not the stored bit when RWL falls or was not high as RWL rose, over all 24 reads;
- bits_checked, the cells read after the sleep that were last written before it, each counted once;
- vdda_droop_mv, the largest drop of VDDA below VDD from WL rising to 0.5 ns after it falls, over every write (each a full-row write);
- switch_overlap_ps, as the switch bench below computes it, from the nets on the switches' gates in the simulated netlist and two lone probe devices of the switches' sizes in the same deck;
- vret_entry_fc, the net charge into VRET from SLEEP rising until VDDA is within 20 mV of VRET, and vdda_close_mv, VDDA where the retention switch's gate passes its threshold;
- entry_ns and retention_ns, SLEEP rising to VDDA within 20 mV of VRET, and from there to SLEEP falling.

The bench relaxes its maximum step to 10 ns for the whole deck. benches/studies/pattern_step.md compares it with the 0.1 ns step at tt_27: every count agrees, and every other figure within 1.2 %, for a third of the run time.

In `signoff run signoff/sram11t.toml` in the clean-clone CI run of 6b134fb every read of the test gave the stored bit and all 64 bits came back after the sleep at all six corners:

| corner | bit_errors | bits_checked | VDDA droop (mV) | overlap (ps) | into VRET on entry (fC) | VDDA at close (mV) | entry (ns) |
|---|---|---|---|---|---|---|---|
| tt_27 | 0 | 64 | 39.04 | 0 | 227.2 | 1199 | 4.98 |
| ss_m40 | 0 | 64 | 36.60 | 0 | 225.9 | 1209 | 8.55 |
| ss_125 | 0 | 64 | 37.55 | 0 | 228.6 | 1208 | 6.39 |
| ff_125 | 0 | 64 | 39.89 | 0 | 221.7 | 1209 | 2.94 |
| sf_m40 | 0 | 64 | 40.70 | 0 | 227.1 | 1203 | 4.52 |
| fs_125 | 0 | 64 | 37.47 | 0 | 225.5 | 1199 | 5.08 |

The worst droop is 40.7 mV at sf_m40, inside the 60 mV of our own row vdda_droop. The extracted netlist holds no wire resistance, so the droop is the header's alone, and the tile schematic gave 41 to 46 mV (benches/studies/header_droop.md).

### Sleep entry and exit

**The switches.** benches/switch.sp drives the extracted pswitch alone, loaded with the tile's extracted VDDA capacitance (138.6 fF), through one rising and one falling SLEEP edge. Each switch's threshold is the source-to-gate voltage at which a lone device of its size (one 1 um header finger, the 2 um retention switch) carries 100 nA per square with 0.6 V across it, its gate ramped in the same deck. benches/switch_post.py finds the net on each switch's gates in the netlist that signoff simulated, so a gate moved to another net is judged on the net it sits on. switch_overlap_ps is the longer of the two edges' times with both gates beyond their thresholds, and our own row switch_overlap holds it at 0 ps at every corner. In the clean-clone CI run of 6b134fb it is 0 at all 15 corners. The header's gate leaves its threshold 121 to 280 ps before the retention switch's gate reaches its own on entry, and the retention gate leaves 188 to 357 ps before the header's arrives on exit (ff_125 shortest, ss_m40 and ss_27 longest). The planted fault tests/faults/switch_one_node.patch wires the retention switch's gate to GH in the generator and the template alike, so both switches are on while SLEEP is low, and its entry is caught at all 15 corners with 9595 to 9758 ps. The pattern bench finds the switches' gates in its simulated netlist in the same way. Under that fault the retention switch stays off through the sleep, VDDA never comes within 20 mV of VRET, and the pattern bench's post script refuses the run (`signoff sim` at tt_27 in a patched copy), so the pattern rows fail as well.

**Entry.** The retention switch closes with VDDA still at 1.199 to 1.209 V, so the array's charge flows into VRET: 221.7 to 228.6 fC at the six corners. This is inherent in a switched retention rail and harmless to a regulator that can sink it, so the datasheet states it for the system's decoupling rather than a row holding it. The extraction's own VDDA capacitance (138.6 fF) explains only a third of it (80.2 fC at tt_27). A small-signal run of the sleeping tile driven from VRET at 10 kHz (the deck that tests/test_supply_hand.py builds, run outside the test on the extraction of the layouts of this change, which are those of c1d655c) gives 434.8 fF at tt_27, the devices on VDDA and the storage nodes that follow it included. Times VDDA's fall from 1199 mV to VRET + 20 mV that is 251.7 fC, 11 % above the bench's 227.2 fC because the junctions are larger at 0.6 V than on average over the fall. tests/test_supply_hand.py holds the bench within 20 % of that figure and the wire capacitance under half of the whole. VDDA reaches VRET + 20 mV 2.9 to 8.5 ns after SLEEP rises in the pattern bench and 3.1 to 9.4 ns in the wake bench's history runs, within the 15 ns least sleep time.

**Exit.** benches/wake.sp ends each of four runs with one first read after SLEEP falls: row 0 and row 7, each from two starts. One is the DC point with SLEEP high, the data set by .ic on Q and QB alone, so that G8, G9 and N take their leakage balance (case S2). The other is the history read, rewrite to the inverse without a read, and a sleep of the least sleep time (RP3), after which G9 of the cells that now hold 0 is still low from the read 1. Row 0 starts on 0x55 and row 7 on 0xAA, so every run tests four 0s and four 1s. The first read is a 0.9 ns precharge from the wake time, then RWL for the 5 ns read window. benches/wake_post.py prints:

- first_read_ns, SLEEP falling to the end of the first read's window, when all four runs read their row right and every first precharge comes after VDDA is within 20 mV of VDD, and otherwise 26 ns, the end of `make wake`'s range;
- wake_errors and early_accesses, the wrong bits and the runs that precharged too soon;
- entry_ns, SLEEP rising to VDDA within 20 mV of VRET in the history runs, which must come before SLEEP falls;
- vdda_up_ns, SLEEP falling to VDDA within 20 mV of VDD;
- dout_dc_ns and dout_history_ns, RWL rising to the slowest DOUT fall of each start.

In CI the bench runs once at the datasheet's wake time, so first_read_ns is 7.925 ns at every corner when it passes, an upper bound on the true figure. In the clean-clone CI run of 6b134fb every run read its row right at all 15 corners, no first precharge came before VDDA was back, and wake_read (at most 20 ns, a stretch row) read 7.925 ns:

| corner | entry (ns) | VDDA back (ns) | RWL to DOUT, DC point (ns) | RWL to DOUT, history (ns) |
|---|---|---|---|---|
| tt_27 | 4.96 | 0.81 | 0.55 | 0.64 |
| tt_m40 | 5.46 | 0.75 | 0.78 | 0.87 |
| ss_m40 | 9.43 | 0.93 | 1.78 | 1.98 |
| ss_27 | 7.84 | 0.98 | 1.04 | 1.19 |
| ss_125 | 6.22 | 1.02 | 0.63 | 0.75 |
| sf_m40 | 4.49 | 0.73 | 1.08 | 1.21 |
| fs_m40 | 6.89 | 0.81 | 0.59 | 0.66 |
| ff_m40 | 3.59 | 0.60 | 0.43 | 0.49 |
| ff_125 | 3.08 | 0.66 | 0.28 | 0.34 |

The other six corners lie inside these. The history's DOUT comes later than the DC point's at every corner, as RP3 expects, and the slowest, 1.98 ns at ss_m40, leaves 3 ns of the read window. VDDA's return is about 0.8 ns: the header's gate falls 0.32 ns after SLEEP (benches/studies/pswitch_edges.md), then the eight fingers (312 Ohm together at 0.3 V across them, tt_27) charge the 434.8 fF of VDDA with a time constant of 136 ps, which reaches 20 mV of VDD after 0.46 ns more, 0.78 ns in all against the bench's 0.81 ns. tests/test_supply_hand.py holds that estimate within 25 %. The bench keeps the 0.1 ns step. With a 1 ns step, the history run of row 7 at sf_m40 stopped on a timestep too small for some wake times, and gear integration moved entry_ns and dout_dc_ns by 15 % against a 20 ps step. The 0.1 ns step is within 4 % of the 20 ps step at sf_m40.

### The wake time

`make wake` bisects the wake bench's first read at every corner. A start passes when VDDA is back within 20 mV of VDD at the first precharge and all four runs read their row right. At every corner the reads were right at every start tried, so VDDA's return sets the earliest start, 0.62 to 1.06 ns after SLEEP falls, and the true first read ends 6.55 to 6.99 ns after it (ss_125 the latest). The datasheet's 2 ns wake time lies above every start, and tests/test_wake.py holds it there. At tt_27 the first read is VDDA's return by the estimate above (0.78 ns), the 0.9 ns precharge and the 5 ns window, 6.68 ns against the table's 6.74 ns, and tests/test_supply_hand.py holds the two within 10 %.

<!-- wake table: typed out by make wake (benches/studies/wake_bisect.py) -->

| corner | earliest first precharge (ns) | first_read_ns | entry_ns | VDDA within 20 mV of VDD (ns) | RWL to DOUT, DC point (ns) | RWL to DOUT, history (ns) |
|---|---|---|---|---|---|---|
| tt_m40 | 0.75 | 6.67 | 5.45 | 0.75 | 0.78 | 0.87 |
| tt_27 | 0.81 | 6.74 | 4.96 | 0.81 | 0.55 | 0.64 |
| tt_125 | 0.88 | 6.80 | 4.32 | 0.85 | 0.39 | 0.47 |
| ss_m40 | 0.94 | 6.86 | 9.43 | 0.93 | 1.78 | 1.98 |
| ss_27 | 1.00 | 6.92 | 7.84 | 0.97 | 1.04 | 1.19 |
| ss_125 | 1.06 | 6.99 | 6.22 | 1.02 | 0.63 | 0.75 |
| ff_m40 | 0.62 | 6.55 | 3.59 | 0.60 | 0.43 | 0.49 |
| ff_27 | 0.62 | 6.55 | 3.40 | 0.62 | 0.34 | 0.40 |
| ff_125 | 0.69 | 6.61 | 3.08 | 0.66 | 0.28 | 0.34 |
| sf_m40 | 0.75 | 6.67 | 4.49 | 0.73 | 1.08 | 1.21 |
| sf_27 | 0.75 | 6.67 | 4.18 | 0.75 | 0.69 | 0.80 |
| sf_125 | 0.81 | 6.74 | 3.74 | 0.80 | 0.47 | 0.56 |
| fs_m40 | 0.88 | 6.80 | 6.89 | 0.81 | 0.59 | 0.66 |
| fs_27 | 0.88 | 6.80 | 6.04 | 0.85 | 0.45 | 0.52 |
| fs_125 | 0.94 | 6.86 | 5.03 | 0.89 | 0.35 | 0.42 |

Made by `make wake` on 9c3597a, 2026-12-26, 15 corners in 8 min with 8 runs at a time.

<!-- end of wake table -->

## core8x8

`blemra array cell11t --rows 8 --cols 8 -o build/core8x8.gds` draws the core with the Tiler (blemra/prim/tiler.py) and writes its netlist to build/spice/core8x8.spice. The netlist is typed out by blemra/netlist.py from the hand-written cell11t template, so it shares no code with the layout generators. Each of the 64 cells is an instance of the cell11t layout, and LVS compares all 704 devices against the schematic with their sizes.

### Floorplan

Row 0 is at the bottom and column 0 at the left. Even rows are placed as the cell is drawn, and odd rows are mirrored about their top edge, so that each pair of neighbouring rows shares one rail and the tap under it. The VSS rails lie at y = 0, 2h, 4h, 6h and 8h (h is the cell height) and the VDDA rails at h, 3h, 5h and 7h. With an even row count both outer rails are VSS, so the top and bottom rows need no edge cell.

A strap column stands at each side of the array and after column 3:

| columns, left to right | width |
|---|---|
| strap column, columns 0 to 3, strap column, columns 4 to 7, strap column | 3 x 1.40 um + 8 x cell width |

Each strap column is 1.40 um wide and contains:

- the Metal1 rails and the Metal2 wordlines, which continue through it at the same heights as in the cell;
- a P+ substrate tie under every VSS rail, which abuts the cells' ties on both sides;
- an N+ well tie in an n-well of its own under every VDDA rail, kept NW.d from the N+ diffusion that a neighbouring cell holds at its side;
- two vertical Metal3 straps 0.40 um wide (VSS at 0.15 um and VDDA at 0.85 um from the column's left side) with a Via1 and Via2 stack onto every rail of their own net.

Both straps run from the outer side of the guard ring at the bottom to its outer side at the top, and the VSS strap is stacked onto the ring at both ends. Each strap is one unbroken Metal3 shape.

A cut strap is no open for LVS, because the rails join both halves to the other straps (design review DR2). The coverage check (README, Coverage check) therefore runs on every layout that `make` draws. It finds the supply straps as the Metal3 pieces that reach a tie through one via stack, and it asks that each one reaching the core's ring runs from its bottom side to its top side as one shape, six in all. The same run checks that the core and the tile are enclosed by closed P+ rings and that each n-well of the periphery has its own closed n-tap ring. The fault vss_strap_open cuts the middle column's VSS strap for 0.5 um halfway up row 3, and guard_ring_removed leaves out the taps of the outer ring's right side. Both are command faults of signoff/sram11t.toml that look for the check's message.

The guard ring is a closed P+ tap ring, 0.30 um of Activ with contacts and Metal1 all round, 0.60 um outside the rows and strap columns. The gap keeps pSD.b between the ring's implant and that of the outer VSS ties, and M2.b between the ring's via pads and those of the outer rails. An edge cell on each side runs the VSS rails into the ring. The left edge cell also carries the wordlines across the ring to its outer side, and the bitlines run down over the bottom ring to its outer side, where the column periphery of arr8x8 will connect.

### Ports

| port | direction | layer | where |
|---|---|---|---|
| WL[7:0] | input | Metal2 | horizontal through each row, out across the left side of the ring |
| RWL[7:0] | input | Metal2 | as WL |
| BL[7:0], BLB[7:0] | inout | Metal3 | vertical through each column, out across the bottom of the ring |
| RBL[7:0] | output | Metal3 | as BL |
| VDDA | supply | Metal3 | the three VDDA straps, out across the bottom and top of the ring |
| VSS | ground | Metal1, Metal3 | the guard ring, the row rails and the three VSS straps |

The labels NAME[i] are placed in the top cell, on row i's wordline in column 0 and on column i's bitline in row 0.

### Size

At the sized widths the cell pitch is 4.39 um by 5.795 um. The rows and strap columns take 39.32 um by 46.36 um (1822.9 um2, 28.5 um2 per bit). With the guard ring and its implant the core is 41.18 um by 48.22 um, 1985.7 um2 or 31.0 um2 per bit; signoff reports it as core8x8.area_um2 in `signoff run signoff/sram11t.toml`. At the hand-set first sizes (pitch 4.51 um by 4.265 um) the core was 42.14 um by 35.98 um, 1516.2 um2. The strap columns add 12.0% to the width, and the ring adds 0.93 um on each side.

### Sign-off

`signoff run signoff/sram11t.toml` runs the kit's DRC deck on core8x8 without its density rules (density is judged on the finished tile, which `blemra:density` in signoff/pending records), matches it to build/spice/core8x8.spice in LVS with pins and device sizes, and extracts it. The extraction gives 513.5 fF of wiring capacitance, 54.6 fF more than 64 times the lone cell's 7.170 fF, for the straps, the ring and the rails and wordlines in the strap columns.

The strap column and ring do not depend on the widths, so the core follows the cell's pitch. benches/studies/layout_sizes.sh draws core8x8 at the fourteen width sets of the layout study (from 0.15 to 2.0 um) and runs drc and lvs on each. All fourteen passed, with cores from 1519.6 to 2746.7 um2. The study is not part of CI.

Signoff runs drc, lvs and pex on all cells at once. With core8x8 they took 5 s, 1 s and 1 s, and the three checks together 5.0 to 5.2 s of wall time in three runs of `signoff run signoff/sram11t.toml --only drc,lvs,pex`. The same runs with core8x8 taken out of the configuration took 4.2 to 5.2 s, so the core adds less than a second to CI.

## pswitch

`blemra cell pswitch -o build/pswitch.gds` draws the supply switch from the pswitch sizes of the periphery's sizes file (tests/cases/sizes_periphery.json by default) and writes its netlist, typed out from schematic/pswitch.spice, to build/spice/pswitch.spice. At the committed sizes the cell is 21.005 um wide and 8.59 um high. Every figure below is for those sizes, and blemra/cells/pswitch.py derives them again from any other sizes.

### Floorplan

From the bottom up, the cell holds:

- the VDDA bar, 1.2 um of Metal2 along the whole bottom side;
- the pmos row, with the header at the left, the pmos devices of the seven logic gates beside it and the retention switch at the right;
- the Metal2 tracks of the pmos side;
- the VDD rail, 0.6 um of Metal1 across the whole width over the top side of the VDD well's ring;
- the Metal2 tracks of the nmos side and the nmos row on the substrate;
- the VSS rail, 0.6 um of Metal1 along the top side over a P+ tie the width of the cell.

The header and the logic pmos devices share one NWell on VDD, closed by an n-tap ring on VDD. The retention switch is drawn as two fingers of RETENTION / 2 that share their VRET column, in an NWell on VDDA closed by an n-tap ring on VDDA, 1.80 um (NW.b1) from the VDD well. Both NWells keep NW.f (0.24 um) from the cell's sides, so a neighbouring substrate tie may abut them.

The header's eight fingers share diffusion (VDD, VDDA, VDD and so on), and each is an ng = 1 device of its own. Its VDD columns rise on Metal1 straight into the VDD rail, widened to 0.40 um above the fingers. Its VDDA columns drop through two Via1 each onto a Metal2 plate that runs into the bar. The gates are joined by a poly bar under the fingers, with a contact on each gate, and a Metal1 riser at the left carries GH up to its track. The VDDA ring's bottom side lies on the bar and is joined to it by Via1s along its length.

The logic gates stand in the order inverter, nand_h, delay_r2, delay_h1, delay_r1, delay_h2, nand_r, so that each link of the feedback loop passes over at most one other gate. No wire may cross the VDD ring on Metal1 or poly, so every logic net crosses it on a vertical Metal3 line. Each gate's pmos and nmos output columns are lined up under one such line, and SLEEP comes down over the inverter's VDD column. Gate contacts reach the lines over Metal2 tracks, one set on each side of the ring, assigned by a left-edge pass. GH and GR take the lowest pmos track, which GR follows across both rings to the retention switch's gate bar.

### Ports

| port | direction | layer | where |
|---|---|---|---|
| SLEEP | input | Metal3 | a 0.20 um line centred at x = 6.245 um that ends at the top side |
| VDD | supply | Metal1 | the rail from y = 4.305 to 4.905 um, across the whole width |
| VRET | supply | Metal3 | a 0.50 um line centred at x = 19.235 um that ends at the top side |
| VDDA | supply | Metal2 | the bar from y = 0 to 1.2 um, across the whole width |
| VSS | ground | Metal1 | the rail from y = 7.99 to 8.59 um, across the whole width |

GH and GR are labelled on Metal2 on their tracks (y = 2.75 um) so that benches can probe them. The cell's only Metal3 is the vertical lines of the logic (x = 6.145 to 14.475 um), which stop at the nmos row apart from SLEEP, and the VRET line. The tile can therefore bring its own Metal3 straps down onto the bar elsewhere, for instance over the header.
## colper

colper holds one column's write driver, RBL precharge and sense (schematic/colper.spice), sized by the colper object of tests/cases/sizes_periphery.json. `blemra cell colper -o build/colper.gds` draws it with blemra/cells/colper.py under a bitcell column of the widths given by `--sizes`, and writes its netlist to build/spice/colper.spice.

### Floorplan

The cell is exactly one bitcell pitch wide (4.39 um at the sized widths) and 9.125 um high. From the bottom it contains:

- the VSS rail on a P+ substrate tie;
- one row with the four nmos, the write pair sharing its source;
- the lower side of an N+ tap ring, with the inverters' gate contacts on two levels on each side of it;
- inside the ring, the pmos of the three inverters, the VDD strap, the keeper, the PRE_N line and the precharge device.

The nmos and pmos of each inverter stand at the same x. Their drains share a vertical Metal3 line, and their gates are joined on Metal3 (DIN, RBL) or on short Metal2 spurs beside the rows (BLB, SENSE), so only Metal3 crosses the ring. The ring's vertical sides are centred on x = 0 and x = W, so neighbouring colpers share them, and the n-well reaches NW.e past them. The bounding box is therefore 5.17 um wide, 47.2 um2 at the sized widths.

### Ports

| port | layer | where (sized widths) |
|---|---|---|
| BL, BLB, RBL | Metal3, 0.20 um | vertical, out at the top edge at the x of cell11t's bitlines (0.255, 4.255 and 2.62 um) |
| DIN, DOUT | Metal3, 0.20 um | vertical, out at the bottom edge at x = 1.02 and 3.19 um |
| PRE_N | Metal2, 0.20 um | horizontal from x = 0 to W at y = 6.93 um |
| VDD | Metal1 | the 0.34 um strap at y = 5.42 um and the ring |
| VSS | Metal1 | the 0.34 um rail at y = 0.18 um |

The inner node SENSE is labelled on Metal1 for probes. The rails and PRE_N join by abutment at pitch W. Across a strap column of the tile they must be carried by the tile, and each colper closes its own ring.

### Sign-off

signoff finds no DRC violation in colper, matches its 10 devices and 8 ports with sizes, and extracts 11.2 fF of wiring. Of that, 3.0 fF is on RBL, with 1.0 fF to SENSE along the parallel Metal3 lines. The colper geometry depends on the bitcell widths only through the pitch and the bitline positions, which take six distinct values across the sizing range, and colper passes drc and lvs at all six. benches/studies/layout_sizes.sh draws colper at each of its sets as well.

A periphery size that does not fit the pitch (a keeper longer than 2.93 um at the narrowest pitch of 4.39 um, or a narrow SENSE_P or write pair at the pitches whose RBL lies at 2.56 um) stops the command with an error.
