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

The guard band is 15 % of each limit. Two rows need a word:

- read_snm_ratio cannot pass 100 %, so 90 % raised by 15 % could never be met. Its band is taken off the distance to 100 % instead (90 + 0.15 x 10 = 91.5 %).
- read_correct counts errors, whose limit of 0 has no band. The column samples DOUT at 85 % of the read window for this row (dout_errors_guard), which is the same 15 % taken from the time the read has.

The tile's read bench does not exist yet, so benches/column.sp stands in for rbl_swing and read_correct. It holds two 8-row columns with a kit precharge, sense, keeper and output inverter (doc/cell11t.md), and RBL carries the wire capacitance of blemra/tech.py over the core's height from ring to ring (172 aF/um, 6.19 fF at the first sizes, within 10 % of every RBL in the extracted core8x8, as tests/test_size.py checks). The pattern and wake rows run on the winning sizes only, and the stretch rows gate nothing. The sizes file lists these rows under left_out with the reason.

Each constraint is the row's excess over its guarded bound divided by that bound, so that rows in ps and in mV weigh alike when TPE ranks infeasible trials. A figure that a run does not print, or prints as something other than a finite number, gives the row a violation of 1000, so that trial is infeasible. ngspice exits 0 after a failed measure and prints an empty value, which is never read as 0 (DR6). A run that ngspice or a post script ends with an error also leaves its figures missing and is listed in the trial's errors.

## Runs and repeatability

- One TPE sampler, multivariate, with n_jobs = 1. A trial's runs (every bench at every corner, the 40 mismatch samples and the leakage run) go to ngspice nproc at a time, each in its own folder under build/size/ with one thread. A trial at 15 corners is 116 runs.
- The first two trials are fixed: the hand-set first sizes, and the same with M10, M9 and M11 at 0.5, 0.8 and 0.3 um, the read path that the architecture's probe found fast enough at ss_m40. The next eight are TPE's random start-up.
- The sampler of each trial is made afresh and seeded from the seed and the number of complete trials. TPE rebuilds its state from the complete trials alone, so a resumed study asks exactly what an uninterrupted one would have asked.
- The study lives in build/size/NAME.db (SQLite), NAME being the cell, corners, temperatures and seed (cell11t_tt.ss.ff.sf.fs_m40.27.125_seed7). `--trials` counts complete trials. Trials that a killed run left RUNNING are marked FAIL when the study is loaded. A trial whose widths equal those of an earlier complete trial takes its figures without simulating.
- When the study has its trials, the feasible trial of least area wins (of equal areas, the earliest), both planted faults are simulated on it at every study corner, and the sizes file is written in one step. When no trial is feasible, the command names the nearest one and what it misses, and writes nothing.

tests/test_size.py runs three studies of eight trials on a stand-in for ngspice: two whole runs and one killed with SIGKILL in its fifth trial and resumed. The three sizes files are equal byte for byte, and the resumed study holds eight complete trials and one FAIL. The same check on ngspice is `benches/studies/size_repeat.sh`, which runs the study at tt_27 with `--trials 8 --seed 7` twice and once killed and resumed (RESULT_REPEAT). CI also runs a two-trial study at tt_27 on ngspice (`test_short_study_on_ngspice`).

## Independent re-simulation

tests/test_resimulation.py shares no code with blemra/size. It writes the netlist from the committed sizes file, checks that build/spice/cell11t.spice is that netlist, runs `signoff sim --schematic` for snm, write, drv and disturb at tt_27, ss_m40, ff_125 and fs_125, leak at tt_27 and 0.6 V, and the read_snm_mc row's 40 samples at tt_27, and compares every figure: mV within the larger of 5 % and 10 mV, % and nA within 5 %, counts exactly. The column's figures are not re-simulated by signoff, because no signoff bench holds the column yet. The column deck's read time was compared with the older column study instead (doc/cell11t.md, Column deck).

## Result

RESULT_TABLE

## Cost

RESULT_COST
