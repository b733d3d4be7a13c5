Design review
=============

cell11t is a 6T write latch with an isolated read port (M7 to M11), built
from the kit's thin-oxide devices at 1.2 V. The array supply VDDA drops to a
0.6 V retention rail between bursts. Most of the risk is in the read port at
ss_m40. There, M9's gate only reaches VDDA minus the threshold of M10, so a
read 0 sinks a few uA against the keeper. The floating gates G8 and G9 keep
the value of the last read, so every read bench has to set up the history
that precedes a read.

The project holds the cell11t schematic and layout, the 8x8 cell core
core8x8 drawn by the Tiler, the tile arr8x8 with its column periphery and
supply switch, the cell and tile benches, the coverage check that runs on
every layout, and signoff/sram11t.toml with nine planted faults: Q shorted to N
in the layout (entries lvs, spec:read_snm and spec:read_snm_ratio), gates
grown until their source and drain contacts stand closer to poly than Cnt.f
(the drc item cell11t/Cnt.f), the pull-up pair four times wider
(spec:write_margin), a VSS rail of the core cut off from all metal
(lvs), the retention switch driven with the wrong sense (spec:sleep_offset
and spec:sleep_data), the header tied on (spec:sleep_vret and
spec:sleep_offset), both switches driven from one node
(spec:switch_overlap), a VSS strap of the core cut open and the right side
of the tile's outer guard ring left out (both caught by the coverage
check). Every cell-level row of
the specification is met on the extracted cell, and every row of the tile,
the pattern rows included, on the extracted tile. Every other part is listed in signoff/pending under
the key given in the tables until it exists. Keys of the form
``sram11t:spec:ROW`` are specification rows, and ``blemra:ITEM`` keys are the
project's own items.

Findings of the design review
-----------------------------

These are the findings DR1 to DR10 of the design review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - With Q shorted to N, only M11 fights the pull-down in a read, so read
       SNM stays just above the 200 mV row at fs_125 and ff_125 and the
       read_snm entry of the fault is not caught.
     - The locked row read_snm_ratio (read SNM at least 90% of hold SNM),
       which the short brings to about half. The fault has three entries.
       While spec:read_snm is not caught, it stays in as a listed miss with
       its figure.
     - The faults check of ``signoff run signoff/sram11t.toml``, through the
       three entries of the Q-to-N fault. In that run on the extracted cell,
       lvs and read_snm_ratio (51.3 % at fs_125) catch the short, and read
       SNM stays at 203.1 mV at fs_125, so the read_snm entry is the listed
       miss ``sram11t:faults:q_short_n_read_snm``. On the sized cell the
       same run gives 276.3 mV at fs_125 for read SNM (still the listed miss)
       and 66.3 % at ss_125 for the ratio (caught). ``blemra size``
       simulates the short on the winning sizes and records both figures in
       the sizes file under faults.
   * - DR2
     - high
     - A single cut VSS strap in the tile is no open for LVS. Row rails cross
       every strap column, and any piece that holds a p-tap joins VSS again
       through the substrate.
     - The coverage check requires every strap column to be one unbroken
       shape, and the opened strap is its command fault. Where a group of
       cells without taps can lose its last metal path, a second fault cuts
       it there and must fail lvs.
     - core8x8 has no group of cells without taps, because every cell
       carries a P+ tie under its VSS rail and every strap column one under
       each VSS rail. The second fault is kept all the same:
       tests/faults/vss_cut_off.patch removes the via stacks and the edge
       stubs of the VSS rail that rows 3 and 4 share, so that rail's only
       path to VSS is through the ties and the substrate. signoff's lvs
       refuses it ("reaches the rest of its net only through the well or
       substrate"), and the entry ``vss_cut_off`` was caught in
       ``signoff run signoff/sram11t.toml`` (faults 5 of 6, the sixth being
       the listed miss of DR1). The coverage check
       (blemra/checks/coverage.py, which ``make`` runs on every layout it
       draws) finds the six supply straps of core8x8 and arr8x8 and asks
       that each runs from the bottom of the core's ring to its top as one
       shape. tests/faults/vss_strap_open.patch cuts the middle VSS strap
       for 0.5 um. ``signoff run signoff/sram11t.toml --only lvs`` on the
       patched copy passed all 10 items, so lvs alone would not see it, and
       the command entry ``vss_strap_open`` was caught in the clean-clone
       CI run of 63258b4 (8 min 14 s on 8 cores). tests/test_coverage.py
       holds a strap cut by one grid step and a missing strap.
   * - DR3
     - high
     - At ss_m40 the cell sinks only a few uA, and the schematic column lacks
       the RBL wire, so RBL swing is far slower than the sizing column
       predicts. The slowest read (a read 0 after a read 1 and a rewrite) is
       not the one simulated. A minimum-length keeper stalls RBL, so the
       read bench can pass a read that never senses.
     - The sizing column carries RBL wire capacitance, and later the
       extracted value. Sizing and the read bench use the read-after-rewrite
       history. The keeper is long and narrow. The read bench prints
       dout_errors for the locked row read_correct.
     - benches/read.sp reads rows 0 and 7 of every column of the extracted
       arr8x8 at all 15 corners, each column once with a read 0 after a
       read 1 and a rewrite and once with the mirror history, in a 5 ns
       RWL window. Its post script refuses a run whose tested cells did not
       hold their last word when written or read. That check found the
       bench's first form wrong at ss_m40, where the operating point with
       every WL high settled the cells of a column on the other data
       against colper's driver. In ``signoff run signoff/sram11t.toml`` on
       the committed sizes every read gives the written bit, and the worst
       swing is 630.6 ps at ss_m40 against the 1000 ps row. ``blemra size``
       holds rbl_swing and read_correct on benches/column.sp, whose RBL
       carries the tile's extracted load (a term per um of core, one per
       cell for M11's landing and 3.08 fF for colper) and whose cells carry
       the read path's extracted wiring. The column reads 688.9 ps at
       ss_m40, 9.2 % slower than the tile, and tests/test_read_tile.py holds
       the two within 10 %. Without the cells' wiring the column had read
       869 ps against 999 ps on the tile of the sizes before (doc/sizing.md).
   * - DR4
     - medium
     - A single skewed inverter on RBL outputs not Q, so every pattern bit
       reads wrong, and the user's load on DOUT sits on the keeper gate.
     - A second inverter drives DOUT, and the keeper is gated from the
       internal sense node.
     - colper (schematic/colper.spice) has a skewed inverter from RBL to
       SENSE, which gates the 0.15/2 um keeper and the output inverter that
       drives DOUT, and LVS holds the drawn colper and arr8x8 to it.
       tests/test_colper_levels.py runs the extracted colper at tt_27 with
       RBL held low and high: DOUT follows RBL (a stored 0 gives DOUT low),
       SENSE is its inverse, and DOUT falls once RBL drops below 656 mV.
       The sizing column (benches/column.sp) has the same periphery, and a
       test holds its sizes equal to colper's. The tile's read bench judges
       DOUT against the written bit in 32 reads at every corner, and none
       differs in ``signoff run signoff/sram11t.toml``. The pattern bench
       judges every DOUT of its 24 reads at six corners, and in the
       clean-clone CI run of 6b134fb none differs (pattern_errors).
   * - DR5
     - medium
     - A write bench that only pulls Q down misses a weak write on the other
       side. With unequal pairs the unmeasured side can be the weaker one,
       and no figure shows it.
     - The latch pairs share one width, and the write bench measures both
       sides and reports the smaller.
     - The sizes file holds one width for each latch pair (M1_M3, M2_M4,
       M5_M6), and blemra/sizes.py rejects any other width name, so unequal
       pairs cannot be sized. benches/write.sp sweeps each side in its own
       DC sweep, and write_margin_mv is the smaller side.
       tests/test_write.py runs it on the review's case (M6 at 0.15 um
       beside M3 at 0.60 um, tests/cases/write/dr5_blb_weak.spice) and on
       its mirror at sf_m40. The weak side reads 142 mV and the strong side
       318 mV in both, so each fails the 200 mV row on the side that is
       weak. At the first sizes both sides read 327 mV at sf_m40 on the
       extracted cell.
   * - DR6
     - medium
     - Parallel Optuna workers reseed the sampler, and resumed studies keep
       stale RUNNING trials, so two runs with one seed give different sizes.
       ngspice exits 0 after a failed measure, which a parser can read as 0.
     - One seeded sampler with n_jobs = 1 and corners in parallel inside a
       trial. Only COMPLETE trials count, stale trials become FAIL on load,
       and a missing or empty figure makes a trial infeasible.
     - blemra/size runs one TPE sampler with n_jobs = 1, made afresh for
       each trial and seeded from the seed and the count of complete trials,
       and marks RUNNING trials FAIL on load. tests/test_size.py runs two
       studies of eight trials and one killed with SIGKILL and resumed, on a
       stand-in for ngspice, and requires three equal sizes files and one
       FAIL trial. benches/studies/size_repeat.sh does the same on ngspice at
       tt_27 (doc/sizing.md gives its result). A deck whose measure fails
       prints an empty value, and tests/test_size.py requires that to leave
       the row missing, with a violation that makes the trial infeasible.
   * - DR7
     - medium
     - By the design review's estimate, sixty trials at 15 corners with DRV
       stepped by 5 mV take more than five core-hours, and one process per
       process corner uses at most five cores.
     - DRV by bisection, one worker per corner (nproc at a time), and the
       pattern and wake rows on the winning sizes only.
     - DRV bisects in one ngspice run (benches/drv.sp), every trial's 116
       runs go to ngspice nproc at a time, and the pattern and wake rows are
       left to the winning sizes. The full study of 60 trials at 15 corners
       took 28 min of wall time on 8 cores (6960 ngspice runs, 12,380
       core-seconds). The first two trials and the faults took 58.5 s with
       eight runs at a time against 383.6 s with one (doc/sizing.md). CI runs
       a two-trial study at tt_27 (``test_short_study_on_ngspice``).
   * - DR8
     - medium
     - By the architecture's estimate, the planned CI stages hold about 130
       core-minutes of simulation, which is over an hour on two cores. An
       unpinned ngspice also used two threads.
     - Bisection in the wake and DRV benches, a 0.1 ns maximum step outside
       measurement windows, single-threaded ngspice with nproc runs, and
       stage times printed by .ci/run.
     - .ci/run prints the time of each stage, and signoff runs every
       ngspice process with one thread. A clean clone of 8fd0fcc with an
       empty HOME, run under ``taskset -c 0,1`` with nothing else on the
       machine, passed in 14 min 59 s (install 15 s, build 12 s, unit tests
       166 s, signoff 700 s of which spec 457 s and faults 243 s, tests on
       signoff's figures 5 s; 1740 core-seconds). The same clone on 8 cores
       took 5 min 11 s in a clone of the same commit. At 763d211 the 2-core run had taken 28.3 min and
       3135 core-seconds, most of it in the sleep bench's operating point
       (benches/studies/sleep_convergence.md). With the pattern, wake and
       switch benches added, a clean clone of 8e8ed1b under ``taskset -c
       0,1`` passed in 26 min 51 s (install 15 s, build 14 s, unit tests
       187 s, signoff 1382 s of which spec 1111 s and faults 270 s, tests on
       signoff's figures 12 s; 3116 core-seconds). In the 8-core
       clean-clone CI run of 6b134fb the array benches (read, wake,
       pattern, sleep and switch) took 1982 core-seconds by the times of
       their run folders, within the 60 core-minutes that the architecture
       allows them. benches/drv.sp finds
       VDDA by bisection on a 5 mV grid in one ngspice run (nine trials for
       each bitline polarity). The wake bench bisects only under ``make
       wake``, outside CI. Both study drivers below run ngspice with one
       thread and at most nproc runs at a time.
   * - DR9
     - medium
     - An operating point cannot keep G9 high after a read 0, so a leakage
       bench built on ``op`` never sees the state where M11 holds off the
       full RBL voltage.
     - The leak bench makes the state with a transient read 0 and measures
       after settling.
     - benches/leak.sp writes each state at 1.2 V, reads the read-0 cells
       with RWL, and only then lets VDDA fall to the row's 0.6 V. It
       measures from 50 to 50.5 us, where the read-0 figure is within 0.15 %
       of its value at 100 us to 2 ms on the schematic and within 1 % on the
       extracted cell. ``test_read0_state_is_worst`` in tests/test_leak.py
       requires the read-0 state to be the largest of the three at tt_27 on
       the schematic, within 0.01 pA, and G9 to stay above 400 mV. There the
       read-0 state leads the Q = 0 state by 0.26 pA (30.122 against
       29.861 pA), and G9 is at 510 mV. On the extracted cell in ``signoff
       run`` the row reads 0.029482 nA, from the read-0 state with BL high.
       On the cell of the committed sizes the leakage study gives the
       read-0 state a lead of 0.35 pA (87.35 against 87.00 pA), and
       ``signoff run`` gives 0.086301 nA.
   * - DR10
     - medium
     - In the design review's runs, the pull-up fault was caught by only 0.4
       to 7 mV of write margin, so any sizing change can hide it.
     - The sizing output records the fault's figure on the winning sizes. If
       the fault is no longer caught it stays in as a listed miss, and the
       design is not weakened to catch it.
     - The fault ``pullup_wide`` (tests/faults/pullup_wide.patch sets
       M1_M3 to 0.60 um in the sizes file) in ``signoff run
       signoff/sram11t.toml``. On the extracted cell it brings write margin
       to 193 mV at sf_m40 and 199 mV at sf_125, so spec:write_margin
       catches it, still by only 7 mV. On the committed sizes (M1_M3 0.33
       um, so the patch sets 1.32 um) write margin stays at 383 mV at
       sf_m40, and the fault is not caught. It stays in as the listed miss
       ``sram11t:faults:pullup_wide``. ``blemra size`` records the figure in
       the sizes file under faults (383 mV at sf_m40 on the schematic too).

Second review of the plan
-------------------------

The second review of the plan raised three further cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 26 12 26 23

   * - case
     - severity
     - failing case
     - status
     - fix
     - covered by
   * - S1
     - high
     - A read 0 after a rewrite at ss_m40 has little current to spare over
       the keeper. About 80 mV of threshold shift, summed over M10 and M9,
       makes RBL fall too slowly to reach the sense point within the read,
       so DOUT stays 1. No planned run applies mismatch to the read path.
     - met by read_correct_mc on the committed sizes
     - Run the read-after-rewrite column under kit mismatch at ss_m40 and
       sf_m40, and require a correct DOUT at a yield set for 64 cells. Size
       M9, M10, M11 and the keeper to it, and set the RWL width at which
       DOUT is judged.
     - The row read_correct_mc runs benches/read_mc.sp (eight extracted
       cells and colper, 5 ns window) on 40 samples at ss_m40 and sf_m40,
       and none fails on the committed sizes of the third sizing study
       (the slowest DOUT falls 2992 ps after RWL rises at ss_m40 and
       1660 ps at sf_m40). ``make yield`` (benches/studies/read_yield.md)
       puts the failure at 4.45 sigma at ss_m40 and 7.83 sigma at sf_m40
       against the 3.60 that 64 cells need. Kit mismatch samples at
       ss_m40 agree with that estimate where failures are frequent (9 of
       400 against 2.2 % predicted). ``blemra size`` sizes the read path to
       the target through its own row read_correct_hs, in which the column
       reads with M9 and M10 moved by 3.60 sigma of their summed shift
       (doc/sizing.md).
   * - S2
     - medium
     - If the retention switch is driven with the wrong sense, VDDA is left
       floating near 1.2 V in sleep. The data lives on stored charge for the
       short sleep interval of a bench, so the pattern and wake benches
       still pass.
     - fixed
     - A DC operating point of the tile with SLEEP high at every corner must
       put VDDA within 20 mV of VRET. The wake bench starts one of its two
       starts from that settled state. The pattern test's short sleep
       follows an access history instead (RP3).
     - benches/sleep.sp finds the DC point of the extracted arr8x8 with
       SLEEP high and a stored checkerboard at all 15 corners. Our own rows
       hold VDDA within 20 mV of VRET (sleep_offset), every latch on its
       data (sleep_data) and every RBL held high (sleep_rbl). In
       ``signoff run signoff/sram11t.toml`` in the clean-clone CI run of
       8fd0fcc the worst offset is 1.595 mV at ff_125, with no latch or RBL
       lost. The planted fault tests/faults/retention_wrong_sense.patch
       feeds the retention gate's NAND from SLEEPB, so the switch never
       closes. VDDA then floats down, not up, to 33 to 208 mV, because the
       cells leak more than the header's off current. Both entries are
       caught, sleep_offset with 392 to 567 mV at all 15 corners and
       sleep_data with up to 48 latches lost at 14 corners.
       benches/studies/sleep_convergence.md shows the bench's present
       convergence settings giving the figures of the old ones at tt_27,
       ss_m40 and ff_125. benches/wake.sp takes its DC start with SLEEP
       high and the data set by .ic on Q and QB alone, and reads rows 0
       and 7 first after the wake. In the clean-clone CI run of 6b134fb
       every one of those reads is right at all 15 corners (doc/arr8x8.md,
       Sleep entry and exit).
   * - S3
     - low
     - The leakage row sets every terminal to 0.6 V. In the sleeping tile,
       BL and BLB stay at opposite full levels, and a precharged RBL stays at
       1.2 V, so the bench measures a bias that never occurs.
     - fixed
     - The leak bench sets only VDDA to {vdd}. It holds RBL at 1.2 V and
       BL/BLB at 1.2 V and 0 V in both polarities for each state, sums the
       current delivered by every source and reports the worst.
     - benches/leak.sp keeps the periphery at a fixed 1.2 V while the row
       sets {vdd} to 0.6 V. The leakage study below gives 87.3 pA against
       54.5 pA with shared terminals. The bench, measuring as late, gives
       87.4 pA on the schematic and 86.3 pA on the extracted cell, 11 times
       under the 1 nA row. ``test_schematic_against_study`` requires the
       bench's figure to lie between the study's and 8 % above it.

Review of the first landing
---------------------------

The review of the first landing ran it on a clean clone and probed the
landed schematic at the first sizes. R1, R2 and R5 were repaired first, and
R3 and R4 with the read bench of the tile.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 23

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - ``make test`` on a clean clone with an empty HOME ended in SIGNOFF
       FAIL, because a fault copy's build lost the SG13_dev library. While it
       registers, the kit writes each preprocessed device module to a fixed
       name in the temporary folder, and klayout runs started together
       overwrite each other's modules.
     - Every klayout run that loads the kit's PCells gets a temporary folder
       of its own (``kit_environment`` in blemra/cli.py sets TMPDIR and
       removes the folder afterwards). The kit is not edited.
     - tests/test_concurrent_layout.py starts eight generator runs at once,
       each in its own copy of the tree, and requires all eight to succeed
       with the same geometry. With the private folder taken out, the test
       failed in one of three tries here. Five whole sign-off runs in a row
       on a clean clone are listed in the closing note of the repair.
       ``blemra array`` draws core8x8 through the same generator start, and
       the test runs eight of those at once as well. Since core8x8 came in,
       ``make layouts`` in each fault copy builds both cells, and the fault
       copies of ``signoff run`` built them in parallel without a loss of
       the library.
   * - R2
     - medium
     - benches/snm_post.py exited without a figure when a butterfly had one
       lobe, a folded curve or a curve that was not an inverter's. A fault
       or a mismatch sample that removes a stable state then voided the run
       instead of failing the row.
     - The post script gives each state's margin as Seevinck's static noise
       margin: the smallest noise voltage, in series with both inverter
       inputs, at which the cell is left with one stable state. For curves
       that cross every 45 degree line once it equals the largest square, and
       it stays defined for folded and flat curves. A state that is missing,
       or a margin under 1 mV, reads 0 mV, and the ratio reads 0 % when hold
       SNM is 0. Only missing, empty, garbled or cut-short files, and a sweep
       that does not rise from 0 to the supply, are still errors.
     - tests/test_snm_post.py: a one-lobe butterfly gives 0 mV and 0 %, a
       2 mV lobe gives 2 mV and a 0.9 mV lobe gives 0, swapped lobes and
       exchanged files give one figure, folded curves agree with a
       brute-force crossing count that shares no code with the script, and
       missing and garbled files still fail. A simulated cell with 15 kohm
       from Q to VSS (tests/cases/snm/q_leak_15k) gives 0 mV. On the tt_27
       schematic, ``signoff sim`` printed the same figures before and after
       the change (481.551 mV).
   * - R3
     - high
     - The read 0 after a rewrite at ss_m40 runs M9 near its threshold, and
       the column study left 2 of 100 mismatch samples unsensed after 20 ns.
     - The row read_correct_mc reads under kit mismatch at ss_m40 and
       sf_m40, and the read path is sized to the 64-cell yield target.
     - The row read_correct_mc on benches/read_mc.sp, the yield study of
       ``make yield`` (see case S1) and the row read_correct on the tile's
       read bench (benches/read.sp). On the committed sizes no sample of
       read_correct_mc fails, the slowest reads at ss_m40 in 2992 ps of
       the 5 ns window, and the read path fails at 4.45 sigma at ss_m40.
   * - R4
     - low
     - The mirror history (read 0, write 1, read 1) starts a read 1 with G9
       high, so RBL dips until M10 discharges G9.
     - The read bench prints rbl_dip_mv, the largest dip in the 16 mirror
       reads of the tile, and counts a read 1 that senses 0 in
       dout_errors.
     - benches/read.sp on the extracted tile. On the committed sizes the dip
       runs from 37.8 mV at ss_m40 to 193.8 mV at fs_125, far above the
       first sizes' figures, most likely because M9 is now 1.25 um wide,
       and no read 1 senses 0 at any corner. The worst dip leaves RBL some 350 mV above
       the sense inverter's trip point.
   * - R5
     - high
     - Three of fourteen random width sets failed M1.b at x = 3.224 um in
       row R, each with a narrow M9 beside a wider M11. The Metal1 stub from
       M11's N column to its Via1 landing stopped at the column's foot, and
       the bridge to a shorter M9 sat above the stub's ledge, which left a
       notch of 0.13 um. Any M11 taller than M9 by less than about 0.37 um
       failed (M9 0.40 um under M11 0.80 um as well).

       The repair found a second case in row P. The footprint model gave
       every dog-bone PCell a 0.26 um Metal1 column, but the kit draws it as
       high as the channel from 0.27 to 0.29 um, so a pull-up of that width
       failed M1.b against the QB track.
     - Both N stubs now run up to the row's centre line, where every bridge
       is centred, so stub and bridge merge. The footprint model gives each
       column's Metal1 height, and the plan places rows from it. The sizes
       loader refuses a width outside the sizing range of 0.15 to 2.0 um,
       which blemra/sizes.py states once. The pitch at the first sizes is
       unchanged (4.51 um by 4.265 um).
     - The four failing sets are cases in tests/cases/layout. Plan-level
       tests in tests/test_cell11t.py check the stub against the bridge and
       the column clearances on those cases and at the ends of the range,
       and the footprint test compares the Metal1 columns with the kit's
       PCells at 13 widths up to 2.0 um.
       ``JOBS=4 benches/studies/layout_sizes.sh`` (ten random sets over the
       whole range with seed 23, and the four cases) passed signoff's drc
       and lvs on all fourteen sets. It now draws core8x8 at each set as
       well, and after the tie contacts moved for core8x8 all fourteen sets
       passed drc and lvs on both cells. The study is not part of CI.

Review of the retention plan
----------------------------

The review of the retention plan raised RP1 to RP4 against the plan of the
pattern and wake benches. They were fixed in the plan before the benches
were built, and the benches follow it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 30

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - RP1
     - high
     - The plan held the charge that flows into VRET on either SLEEP edge
       to 1 % of the VDDA charge. On entry VDDA is still near 1.2 V when
       the retention switch closes, so the array's own charge flows into
       VRET, 92 times that limit at tt_27. The row measured an inherent
       charge return, not the break-before-make it was meant to guard.
     - The row on charge is dropped. switch_overlap_ps, the time on either
       SLEEP edge with both switches' gates beyond their thresholds (each
       from a lone device of that switch's size in the same deck), is held
       at 0 ps by our own row switch_overlap, and a planted fault drives
       both switches from one node. vret_entry_fc is printed for the
       datasheet.
     - benches/switch.sp on the extracted pswitch with the tile's
       extracted VDDA capacitance, in the clean-clone CI run of 6b134fb:
       0 ps at all 15 corners, with 121 to 280
       ps between the switches on entry and 188 to 357 ps on exit.
       tests/faults/switch_one_node.patch wires the retention switch's
       gate to GH, and its entry is caught at all 15 corners with 9595 to
       9758 ps. The pattern bench prints vret_entry_fc, 221.7 to 228.6 fC
       at its six corners, and tests/test_supply_hand.py holds it within
       20 % of a small-signal run's whole VDDA capacitance times VDDA's
       fall (doc/arr8x8.md, Sleep entry and exit).
   * - RP2
     - high
     - The array benches overran CI on 2 cores. A wake bisection to 0.1 ns
       at 15 corners would cost 95 core-minutes, and the tile simulates at
       0.33 to 0.44 core-seconds per ns.
     - CI runs the wake bench's short form, each tested read once at the
       datasheet's wake time, and ``make wake`` bisects outside CI. The
       pattern and leak benches relax their maximum step, each shown equal
       to the 0.1 ns step at tt_27 by a committed study.
     - ``make wake`` wrote its table to doc/arr8x8.md, 15 corners in 8
       minutes on 8 cores, and tests/test_wake.py holds the datasheet's
       2 ns wake time to at least the table's start at every corner.
       benches/studies/pattern_step.md (every count equal, every other
       figure within 1.2 %) and benches/studies/leak_step.md. The wake
       bench keeps the 0.1 ns step (doc/arr8x8.md). The stage times are in
       the closing note of the change that added the benches.
   * - RP3
     - medium
     - The slowest first read after a wake is a read 0 after a read 1, a
       rewrite to 0 without a read and a sleep, because G9 stays below
       ground through a short sleep at cold corners. Neither planned bench
       ran that history, so the datasheet's wake time would have been
       optimistic.
     - The wake bench runs both starts, the DC point and that history, and
       reports the worse. The pattern test puts that history on row 0 and a
       read 0 on row 7 before its sleep.
     - benches/wake.sp at all 15 corners, and benches/pattern.sp at its six.
       In the wake table of ``make wake`` the history's slowest DOUT comes
       later than the DC point's at every corner (1.98 against 1.78 ns at
       ss_m40), but VDDA's return, not the read, sets the earliest start.
   * - RP4
     - medium
     - RWL to DOUT depends on the cell's last read, which no Liberty pin can
       state, so a table built on one history misses a re-simulation on
       another by up to a factor of 2.
     - The arc is characterised on the slowest history, and the models
       configuration builds that history before the read.
     - Not built. The Liberty view waits for ``blemra views``
       (``blemra:views`` in signoff/pending names this history).

Review of the area and sleep plan
---------------------------------

The review of the area and sleep plan raised AR1 to AR5. AR1 to AR4 belong
to the cell's second floorplan and the sizing polish, and wait for them.
The header-on case below is the measurement behind AR5, and it set the new
row sleep_vret.

.. list-table::
   :header-rows: 1
   :widths: 8 8 28 26 30

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - AR5
     - low
     - The sleep current was the sum of the two supplies' signed currents.
       With VDD driving 281 uA into VRET it read 7.55 nA, and a sum of
       magnitudes would read 562 uA, twice what flows.
     - sleep_current_na sums what each supply delivers, a supply that sinks
       counted as 0.
     - benches/sleep.sp computes it so. tests/test_sleep.py runs the bench
       on a stand-in tile with unequal supply currents in both orders, with
       VRET sinking (2 nA, the figure is VDD's 4 nA) and with VDD sinking
       (the figure is VRET's 1 nA), and with VRET's source renamed, which
       must stop the run with "sleep: a supply current is missing".
   * - header on
     - high
     - With the header's gates tied to VSS, VDD drives VDDA against the
       retention switch in sleep and VRET sinks what VDD delivers (281 uA
       on the schematic at tt_27). sleep_offset caught it, but no row held
       VRET to sourcing, and the system's regulator is not assumed to sink.
     - Our own row sleep_vret holds vret_sleep_na at 0 nA or more at every
       corner. The planted fault tests/faults/header_on.patch ties the
       header's gates to VSS in the generator and in the template alike,
       so lvs still matches, and has an entry against sleep_vret and one
       against sleep_offset.
     - ``signoff run signoff/sram11t.toml`` in the clean-clone CI run of
       8fd0fcc: sleep_vret is met at every corner, least 0.048 nA at
       ss_m40. Under the fault VRET sinks 223 to 384 uA and VDDA stands 523
       to 534 mV above VRET, and both entries are caught at all 15 corners.
       tests/test_sleep.py holds the row's judgement on a VRET current of
       +0.001 and -0.001 nA.

Supply tolerance
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 28 26 30

   * - finding
     - severity
     - failing case
     - fix
     - covered by
   * - VDD low
     - medium
     - At ss_m40 with VDD at 1.08 V, every read 0 leaves DOUT high after
       the 5 ns window.
     - arr8x8's operating modes say its figures hold at 1.2 V only.
     - Read bench runs at 1.08 and 1.14 V on 4d5fc62.

Studies
-------

The read column study ran on the schematic netlist of the first sizes,
which ``make layouts`` then wrote to build/spice/cell11t.spice. That file now
holds the sized cell, so a new run of it simulates the sized cell, not the
first sizes. The leakage study was run again on the committed sizes of
tests/cases/sizes_cell11t.json (M1_M3 0.33 um, M5_M6 1.03 um).

Each run has its own folder under /tmp/blemra-studies, with the kit's
.spiceinit and one ngspice thread. No waveforms are written. The study
drivers have no unit tests of their own and gate nothing in CI; their
figures only inform the rows of signoff/pending.

Read column under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/studies/read_column_mismatch.sp models one 8-row column. One
selected cell is read as 1, rewritten to 0, precharged and read as 0, with
the second RWL pulse held for 20 ns. Seven unselected cells hold 1 with N
high, so they do not help the read 0. RBL carries 12 fF plus 5 fF of wire.
The periphery is our stand-in until the tile exists:

- precharge pmos 1/0.13 um
- sense inverter with pmos 1.2/0.13 um and nmos 0.15/0.13 um
- keeper pmos 0.15/2 um, gated from the sense node
- DOUT inverter with pmos 0.6/0.13 um and nmos 0.3/0.13 um, loaded with 5 fF

Every device carries the kit's mismatch (mos_ss_mismatch and
mos_sf_mismatch). Seeds 1 to 100 are used at both corners, so each sample
has the same draws at both.

.. code-block:: sh

   python3 benches/studies/run_read_mismatch.py --corners ss_m40 sf_m40 --samples 100 --first-seed 1 --out /tmp/blemra-studies/read_mismatch

.. list-table::
   :header-rows: 1

   * - figure
     - ss_m40
     - sf_m40
   * - nominal, RWL to 100 mV of RBL swing
     - 1389 ps
     - 761 ps
   * - nominal, RWL to DOUT
     - 5874 ps
     - 2770 ps
   * - nominal, RBL when the sense node switches
     - 566 mV
     - 613 mV
   * - nominal, cell and keeper current at 100 mV of swing
     - 4.03 and 0.86 uA
     - 7.38 and 0.94 uA
   * - samples with DOUT later than 2 ns
     - 100 of 100
     - 91 of 100
   * - later than 5 ns
     - 64
     - 2
   * - later than 10 ns
     - 14
     - 0
   * - not sensed within 20 ns
     - 2
     - 0
   * - slowest sample that sensed
     - 14102 ps
     - 7131 ps
   * - read 1 wrong
     - 0
     - 0

The case holds at ss_m40. The two samples that do not sense (seeds 68 and
84) have threshold shifts of 90 and 79 mV summed over M9 and M10. That is
2.7 and 2.4 times the 33 mV sigma of this sum in these draws. After 20 ns
their RBL is still at 802 and 748 mV, and the cell current (2.95 and
3.11 uA) is only a little above the keeper current (2.63 and 2.70 uA). RBL is
therefore still creeping down, not stalled. Two of 100 is about 2% per cell,
with a 95% interval of 0.24 to 7%. At that rate a 64-cell tile holds such a
cell with a probability of about 73%, and the interval runs from 14 to 99%.

Note that the keeper current is 0.86 uA only at 100 mV of swing. In the two
samples that do not sense, with RBL at 0.75 to 0.8 V, it is 2.6 to 2.7 uA,
so comparing the cell current with 0.86 uA understates the keeper.

The nominal read at ss_m40 already misses the 1000 ps rbl_swing row at the
first sizes with the wire load, as the design review expected, and sizing
must cover it. With a static sense the same read needs 5.9 ns from RWL to
DOUT. The read bench must therefore set the RWL width at which DOUT is
judged, and the Monte Carlo column must use that width.

Hold leakage at the tile's bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/studies/leak_tile_bias.sp runs at tt_27. It writes each state, or
for the read-0 state writes it and reads it, at 1.2 V. VDDA then falls to
0.6 V, and the terminals move to one of three biases. Each figure is the sum
of the currents delivered by all sources, averaged over 49.5 to 50.5 us, as
late as the leak bench measures.

.. code-block:: sh

   benches/studies/run_deck.sh benches/studies/leak_tile_bias.sp /tmp/blemra-studies11/leak

.. list-table::
   :header-rows: 1

   * - state
     - all terminals at 0.6 V
     - BL 1.2 V, BLB 0 V, RBL 1.2 V
     - BL 0 V, BLB 1.2 V, RBL 1.2 V
   * - Q = 0
     - 54.3 pA
     - 87.0 pA
     - 44.7 pA
   * - Q = 1
     - 36.6 pA
     - 21.6 pA
     - 63.9 pA
   * - after a read 0
     - 54.5 pA
     - 87.3 pA
     - 45.1 pA

The worst figure is 87.3 pA at the tile's bias against 54.5 pA with shared
terminals (160%). RBL adds 5.6 pA through M11 (14.0 pA against 8.4 pA).
The bitline at 1.2 V adds 11.3 pA through M5, and VDDA adds 16.0 pA that
flows through M3 and M6 into the bitline at 0 V. Both bitline paths pass
the access pair while it is off, and it is 1.03 um wide against 0.30 um at
the first sizes. The case is right about the bias, and the row still holds
by a wide margin. The falling VDDA couples G8 below ground, and G8 recovers
slowly. On this cell the Q = 0 and read-0 figures rose by 11 % from 10 to
50 us (78.5 pA at 10 us), so the study now runs as long as the bench waits.

After a read 0, G9 is still at 524 mV at 50 us and N is at ground. N is also
at ground in the plain Q = 0 state, because G9 rests at 209 mV and M8 is
off. The read-0 state therefore leads the Q = 0 state by only 0.35 pA at the
tile's bias (0.24 pA with shared terminals). A test that the read-0 state is
the largest needs a tolerance for this.
