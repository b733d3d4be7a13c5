# Sizing

`blemra size` chooses the eight widths of cell11t by an Optuna study over batch ngspice and writes them, with every figure they were judged on, to tests/cases/sizes_cell11t.json. The committed file comes from

    make size    # blemra size cell11t --corners tt,ss,ff,sf,fs --temps -40,27,125 --trials 60 --seed 7

Lengths stay at 0.13 um. Each width is drawn from 0.15 to 2.0 um in 10 nm steps, and the latch pairs (M1_M3, M2_M4, M5_M6) share one width each, as the sizes loader requires.

## Method

Every trial draws a set of widths, writes the cell's schematic netlist from schematic/cell11t.spice and runs the benches on it. The objective is the cell's pitch area (width times height of cell11t's floorplan, as the generator would draw it for those widths). Every row of the locked specification becomes one constraint, which must hold at every corner of the row within the study's corners.

| row | bench the optimiser runs | corners | guarded bound |
|---|---|---|---|
| read_snm | snm | 15 | at least 230 mV |
| read_snm_ratio | snm | 15 | at least 91.5 % |
| read_disturb | disturb | 15 | at most 0 flips |
| write_margin | write | 15 | at least 230 mV |
| drv | drv | 15 | at most 425 mV |
| read_snm_mc | snm, 40 mismatch samples (seeds 1 to 40), mean minus 3 sigma | tt_27 | at least 138 mV |
| hold_leakage | leak at VDDA = 0.6 V | tt_27 | at most 0.85 nA |
| rbl_swing | column, rbl_100mv_ps | 15 | at most 850 ps |
| read_correct | column, dout_errors_guard | 15 | at most 0 errors |
| read_correct_hs (our own) | column with M9 and M10 shifted, dout_errors_guard | ss_m40, sf_m40 | at most 0 errors |

The guard band is 15 % of each limit. Two rows need a word:

- read_snm_ratio cannot pass 100 %, so 90 % raised by 15 % could never be met. Its band is taken off the distance to 100 % instead (90 + 0.15 x 10 = 91.5 %).
- read_correct counts errors, whose limit of 0 has no band. The column samples DOUT at 85 % of the read window for this row (dout_errors_guard), which is the same 15 % taken from the time the read has.

benches/column.sp stands in for the tile's read bench (benches/read.sp), which runs on the extracted tile and would cost minutes per trial. It holds two 8-row columns with a kit precharge, sense, keeper and output inverter (doc/cell11t.md), with the sizes that colper is drawn with (tests/cases/sizes_periphery.json, held equal by tests/test_column.py). Two loads make it read like the extracted tile:

- RBL carries the load of blemra/tech.py: 81 aF/um over the core's height from ring to ring, 315 aF and 192 aF per um of M11 for each cell's M11 landing, and 3.08 fF that colper and the joint to it add in the tile. The three core terms fit the RBLs of three extracted cores exactly (the first sizes and the winners of the two studies before the committed one). At the committed sizes the load is 10.44 fF, against 10.51 to 10.53 fF on the RBLs of the extracted arr8x8, and tests/test_size.py holds the core's part and the whole within 10 % of the extracted core8x8 and arr8x8.
- Each cell carries the wiring of its storage and read nodes, taken from an extracted cell (blemra/tech.py, CELL_WIRING_AF, 3.94 fF over Q, QB, G8, G9 and N, from the second attempt's cell below). M10 charges G9 through this load in the read 0 after a rewrite. Without it the column read 869 ps at ss_m40 on the sizes of the study before this specification, against 999 ps on the extracted tile.

tests/test_read_tile.py holds the column's RBL time at ss_m40 within 10 % of the read bench's on the extracted tile, as `signoff run` last printed it (the test runs after signoff in `make test`). On the committed sizes the column reads 688.9 ps and the tile 630.6 ps.

read_correct_hs is our own row for case S1. The read 0 after a rewrite fails on the summed threshold shift of M9 and M10, so the column reads again with every cell's M9 and M10 made slower by gate offsets (blemra/mismatch.py). The offsets sum to 3.60 sigma of that sum, the distance that a failure rate of 1.57e-4 per cell needs (99 % of 8x8 tiles free of a failing cell), and are shared in proportion to each device's variance, which is the most likely failing point when the sum decides. Each sigma is the kit's delvto mismatch, 3.9 mV um over the square root of the device's area. benches/studies/read_yield.md compares this rule with the fuller direction and with sampled mismatch.

The pattern and wake rows run on the winning sizes only, and the stretch rows gate nothing. The sizes file lists these rows under left_out with the reason.

Each constraint is the row's excess over its guarded bound divided by that bound, so that rows in ps and in mV weigh alike when TPE ranks infeasible trials. A figure that a run does not print, or prints as something other than a finite number, gives the row a violation of 1000, so that trial is infeasible. ngspice exits 0 after a failed measure and prints an empty value, which is never read as 0 (DR6). A run that ngspice or a post script ends with an error also leaves its figures missing and is listed in the trial's errors.

## Runs and repeatability

- One TPE sampler, multivariate, with n_jobs = 1. A trial's runs (every bench at every corner, the 40 mismatch samples and the leakage run) go to ngspice nproc at a time, each in its own folder under build/size/ with one thread. A trial at 15 corners is 118 runs.
- The first two trials are fixed: the hand-set first sizes, and the same with M10, M9 and M11 at 0.5, 0.8 and 0.3 um, the read path that the architecture's probe found fast enough at ss_m40. The next eight are TPE's random start-up.
- The sampler of each trial is made afresh and seeded from the seed and the number of complete trials. TPE rebuilds its state from the complete trials alone, so a resumed study asks exactly what an uninterrupted one would have asked.
- The study lives in build/size/NAME.db (SQLite), NAME being the cell, corners, temperatures and seed (cell11t_tt.ss.ff.sf.fs_m40.27.125_seed7). `--trials` counts complete trials. Trials that a killed run left RUNNING are marked FAIL when the study is loaded. The study stores what its trials were judged on (every row's bound and corners, the column's loads and the yield target), and a study stored with other terms is refused, not resumed, so that no result mixes two specifications. A trial whose widths equal those of an earlier complete trial takes its figures without simulating.
- When the study has its trials, the feasible trial of least area wins (of equal areas, the earliest), both planted faults are simulated on it at every study corner, and the sizes file is written in one step. When no trial is feasible, the command names the nearest one and what it misses, and writes nothing.

tests/test_size.py runs three studies of eight trials on a stand-in for ngspice: two whole runs and one killed with SIGKILL in its fifth trial and resumed. The three sizes files are equal byte for byte, and the resumed study holds eight complete trials and one FAIL. The same check on ngspice is `benches/studies/size_repeat.sh`, which runs the study at tt_27 with `--trials 8 --seed 7` twice and once killed with SIGKILL in its fifth trial and resumed. `benches/studies/size_repeat.sh /tmp/blemra-studies/size_repeat2` ended "three equal sizes files" in 251 s of wall time, and the resumed study held eight complete trials and one FAIL. CI also runs a two-trial study at tt_27 on ngspice (`test_short_study_on_ngspice`).

## Independent re-simulation

tests/test_resimulation.py shares no code with blemra/size. It writes the netlist from the committed sizes file, checks that build/spice/cell11t.spice is that netlist, runs `signoff sim --schematic` for snm, write, drv and disturb at tt_27, ss_m40, ff_125 and fs_125, leak at tt_27 and 0.6 V, and the read_snm_mc row's 40 samples at tt_27, and compares every figure: mV within the larger of 5 % and 10 mV, % and nA within 5 %, counts exactly. The column's figures are not re-simulated by signoff, because no signoff bench holds the column yet. The column deck's read time was compared with the older column study instead (doc/cell11t.md, Column deck).

## Result

The committed sizes come from the third full study of this specification (`make size`, 60 complete trials, 42 of them feasible), which chose trial 40. Its sizes and worst figures, beside those of the hand-set first sizes (the study's first trial), all from the study on the schematic:

| width (um) | M1_M3 | M2_M4 | M5_M6 | M7 | M10 | M8 | M9 | M11 |
|---|---|---|---|---|---|---|---|---|
| sized | 0.33 | 0.34 | 1.03 | 0.62 | 0.40 | 1.01 | 1.25 | 0.61 |
| first sizes | 0.15 | 0.40 | 0.30 | 0.15 | 0.15 | 0.30 | 0.50 | 0.50 |

| row | guarded bound | sized | corner | first sizes | corner |
|---|---|---|---|---|---|
| pitch area | objective | 25.440 um2 | | 19.235 um2 | |
| read_snm | 230 mV | 429.3 mV | ff_125 | 419.0 mV | ff_125 |
| read_snm_ratio | 91.5 % | 100 % | every corner | 100 % | every corner |
| read_disturb | 0 flips | 0 | every corner | 0 | every corner |
| write_margin | 230 mV | 510 mV | sf_m40 | 327 mV | sf_m40 |
| read_snm_mc | 138 mV | 459.6 mV | tt_27 | 453.7 mV | tt_27 |
| drv | 425 mV | 180 mV | fs_125 | 180 mV | fs_125 |
| hold_leakage | 0.85 nA | 0.0874 nA | tt_27 | 0.0301 nA | tt_27 |
| rbl_swing (column) | 850 ps | 688.9 ps | ss_m40 | 1315.1 ps | ss_m40 |
| read_correct (column, at 85 % of the window) | 0 | 0 | every corner | 1 | ss_m40 |
| read_correct_hs (column, M9 and M10 shifted) | 0 | 0 | ss_m40, sf_m40 | 1 | ss_m40 |

The yield target sets the read path. M9 and M10 widen until a read 0 after a rewrite still senses within 85 % of the window with their thresholds moved by 3.6 sigma of their sum, and a wider M9 and M10 also shrink that sigma. M8 and M11 widen with them. The latch's access pair (1.03 um) against its pull-ups (0.33 um) gives a write margin of 510 mV, and the cell pays 6.2 um2 (32 %) of pitch over the first sizes and 5.6 um2 over the cell of the study before this specification (0.22, 0.23, 0.42, 0.21, 0.38, 0.20, 0.55 and 0.25 um, 19.80 um2). On the present column that cell reads 958 ps at ss_m40, past the guarded 850 ps, and fails read_correct_hs.

Over the 60 trials, read_correct_hs was missed 18 times, rbl_swing 4, read_correct and write_margin once each. No trial had a missing figure.

Three attempts led here, each a full study with the same command and seed:

| attempt | column | winning area | what followed |
|---|---|---|---|
| 1 | RBL load 172 aF/um and 3.09 fF, no cell wiring | stopped at trial 29 (27.2 um2 best) | the column read 869 ps against 999 ps on the extracted tile at ss_m40, so the cells' wiring went into the column |
| 2 | as 1, with the first cell's wiring | 23.794 um2 | the extracted core's RBL was 12 % under the column's, so the RBL load was refit with a term for M11, and the wiring taken from that cell |
| 3 | refit RBL load and the second cell's wiring | 25.440 um2, committed | |

The second attempt's cell (0.58, 0.61, 0.69, 0.52, 0.47, 1.26, 1.25 and 0.50 um) also meets rbl_swing (610 ps) and read_correct_hs at ss_m40 and sf_m40 on the third attempt's column, at 1.6 um2 less. Only those rows were run for it on the final column. TPE did not draw it again in 60 trials, so the study is not converged to that precision.

On the extracted cell of the committed sizes, `signoff run signoff/sram11t.toml` gives read SNM 429.3 mV at ff_125, write margin 510 mV at sf_m40, read SNM mean minus 3 sigma 496.4 mV, DRV 180 mV at fs_125, hold leakage 0.0863 nA and no flips, so every cell row is met. The bounding box (cell11t.area_um2) is 28.32 um2 and core8x8 1985.7 um2. On the tile the read bench gives 630.6 ps at ss_m40 and no wrong DOUT (doc/arr8x8.md), and read_correct_mc no failing sample.

The planted faults on the committed sizes, from the sizes file and from the same sign-off run:

| fault | row | schematic (study) | extracted (sign-off) | caught |
|---|---|---|---|---|
| Q shorted to N | read_snm | 276.3 mV at fs_125 | 276.3 mV at fs_125 | no, the listed miss of DR1 |
| Q shorted to N | read_snm_ratio | 67.2 % at ss_125 | 66.3 % at ss_125 | yes |
| M1 and M3 at 1.32 um | write_margin | 383 mV at sf_m40 | 383 mV at sf_m40 | no, the listed miss of DR10 |

The pull-up fault was caught by 7 mV at the first sizes. The latch of the committed sizes, with a 1.03 um access pair, writes far more easily, and it keeps 383 mV under the fault. The design was not weakened to catch the fault, which stays in signoff/pending as ``sram11t:faults:pullup_wide`` with its figure. The second attempt's latch (0.58 um pull-ups under a 0.69 um access pair) fell to 124 mV at sf_125 under the same fault in its study.

## Cost

The committed study ran on an 8-core machine as `/usr/bin/time -v env PYTHONPATH=. .venv/bin/python -m blemra size cell11t --corners tt,ss,ff,sf,fs --temps -40,27,125 --trials 60 --seed 7 --jobs 5`:

| figure | value |
|---|---|
| wall time | 39 min 40 s |
| core-seconds (user and system) | 11,840 |
| ngspice runs | 7080 for the trials (118 each) and 30 for the faults |
| runs at a time | 5 |

Other work ran up to seven ngspice runs at a time on the same machine throughout, so the wall time is high. The study before this specification (116 runs a trial) took 28 min 2 s and 12,378 core-seconds with eight runs at a time.

The throughput against a loop that runs one analysis per process, one after another, was measured on the study's first two trials and the faults (232 and 30 runs), each from an empty study folder, on the same machine with nothing else simulating:

| runs at a time | command | wall time | core-seconds |
|---|---|---|---|
| 8 | `blemra size ... --trials 2 --seed 7 --jobs 8` | 58.5 s | 425 |
| 1 | `blemra size ... --trials 2 --seed 7 --jobs 1` | 383.6 s | 535 |

Eight runs at a time give 6.6 times the throughput. The loop also used more core-seconds (535 against 425), which we did not look into.

A trial at the single corner tt_27 is 46 runs (the five benches, the leakage run and 40 mismatch samples), which take about 10 s on 8 cores. `test_short_study_on_ngspice` in CI runs two such trials and the faults.
