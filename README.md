# blemra

blemra draws a decoupled-read 11T SRAM bitcell for IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) from a small set of Python layout primitives. The array supply drops to a 0.6 V retention rail between bursts, and the cell keeps its read port off the storage nodes so that a read looks like a hold to the latch.

## Getting started

On a fresh machine, from the repository's root:

    make        # creates .venv and builds every layout and netlist from source
    make test   # unit tests, signoff run signoff/sram11t.toml, then the tests on signoff's figures

The project needs these tools on PATH: `signoff` (the sign-off command), `klayout`, `ngspice`, `magic` and `netgen`, with the IHP SG13G2 kit under `$PDK_ROOT`. Python packages (klayout, numpy, optuna, pytest and pytest-xdist) are installed into `.venv` by `make`, and the benches' post scripts run with `.venv/bin/python`, so nothing is installed outside the project.

`make test` runs the unit tests nproc at a time, one test file to a worker (`JOBS=N` sets another count). The tests marked `signoff_figures` compare a second method with the figures that `signoff run` just wrote to build/signoff/sram11t/, so they run after it (`make signoff-figures`), and a missing or older run fails them.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, with its reason.

## Layout

| command | writes |
|---|---|
| `python3 -m blemra cell cell11t --sizes tests/cases/sizes_cell11t.json -o build/cell11t.gds` | the cell's GDS, and its schematic netlist in `build/spice/cell11t.spice` |
| `python3 -m blemra cell pswitch -o build/pswitch.gds` | the supply switch (doc/arr8x8.md) from the pswitch sizes of `--periphery` (tests/cases/sizes_periphery.json by default), and its netlist in `build/spice/pswitch.spice` |
| `python3 -m blemra cell colper -o build/colper.gds` | the column periphery under one bitcell column (doc/arr8x8.md), and its netlist in `build/spice/colper.spice`; the pitch follows `--sizes` and the devices `--periphery` (default `tests/cases/sizes_periphery.json`) |
| `python3 -m blemra array cell11t --rows 8 --cols 8 -o build/core8x8.gds` | the 8x8 cell core with its strap columns and guard ring (doc/arr8x8.md), and its netlist in `build/spice/core8x8.spice`; `--sizes` defaults to `tests/cases/sizes_cell11t.json` |
| `python3 -m blemra array cell11t --rows 8 --cols 8 --header -o build/arr8x8.gds` | the tile: the core, a colper under each column and pswitch inside an outer guard ring (doc/arr8x8.md), and its netlist in `build/spice/arr8x8.spice`, typed out from the three templates; `--periphery` defaults to `tests/cases/sizes_periphery.json` |

The generator runs under `klayout -zz -r`, because the kit's SG13_dev PCell library is only registered there; the `blemra` command starts it with `KLAYOUT_PATH` pointing at the kit. Every such run gets a temporary folder of its own (`TMPDIR`), because the kit writes its preprocessed device modules to fixed names in the temporary folder while it registers, and klayout runs that share the folder (such as the fault copies that signoff builds in parallel) lose the library. A missing or garbled sizes file, a width off the 10 nm grid, or a width outside the sizing range of 0.15 to 2.0 um stops the command with an error and writes nothing. The periphery's sizes file (tests/cases/sizes_periphery.json, fixed sizes outside the sizing study) holds the colper and pswitch sizes; a file without the part a command draws, or with a size off the grid or out of range, is refused in the same way, and so is `--periphery` without `--header`. `blemra array` also refuses any cell but cell11t and any shape but 8 rows by 8 columns, which is all this release builds. Every refusal is one line starting `error:`.

## Coverage check

`python3 -m blemra coverage build/CELL.gds` checks the guard rings and supply straps of a built layout, and `make` runs it on every layout it draws. A layout that fails is removed, so the build stops there and draws it again next time.

- core8x8 and arr8x8 must be enclosed by a closed p-tap ring. In colper, pswitch and arr8x8, every n-well that holds a pmos and lies outside the core's ring must be enclosed by a closed n-tap ring of its own.
- In core8x8 and arr8x8, each of the six VSS and VDDA straps (Metal3 joined to a tie through a via stack) must be one shape from the bottom side of the core's ring to its top side (design review DR2).

It prints a line for each violation with its place in um, then a summary line with the counts, and exits 1 if there is a violation. cell11t, a lone cell, has no ring or straps to check. A missing, empty or unreadable GDS, a file with no cell, an unknown `--cell` and a cell without coverage rules are refused with one line starting `error:`.

The architecture's own checks also name the distance from each diffusion to a tie, LU.b in a script of our own and the wide-metal spacing rules. signoff's drc already runs all of them in the kit's decks (LU.a with the tie in the device's own n-well, LU.b, M1.e, M1.f, M2.e to M5.f and TM2.bR), and the project writes no check that signoff makes, so they are not built (`blemra:own-checks`).

## Commands of the flow

The flow of the design names the commands below. Those not built yet are rows of `signoff/pending`.

| command | delivered today by | pending row |
|---|---|---|
| `blemra size cell11t --corners ... --temps ... --trials 60 --seed 7`, `make size` | `.venv/bin/python -m blemra size ...` and `make size`, below | |
| `blemra cell cell11t --sizes FILE -o build/cell11t.gds` | `python3 -m blemra cell ...`, as above | |
| `blemra array cell11t --rows 8 --cols 8 --header -o build/arr8x8.gds` | `python3 -m blemra array ... --header`, as above | |
| `blemra check drc GDS` | `signoff run signoff/sram11t.toml --only drc`, on every cell of the configuration (cell11t, core8x8, colper, pswitch and arr8x8); arr8x8's density rules wait for its fill | `blemra:density` |
| `blemra check lvs GDS` | `signoff run signoff/sram11t.toml --only lvs` | |
| `blemra check pex GDS` | `signoff run signoff/sram11t.toml --only pex`, or `signoff extract signoff/sram11t.toml CELL` for one netlist alone | |
| `blemra bench NAME --corner ss --temp 125 [--extracted]` | `python3 -m blemra bench ...`, below | |
| `blemra views arr8x8` | not built | `blemra:views` |
| `make mc` | not built | `blemra:mc` |

The project does not wrap signoff, so the three `blemra check` commands stay mapped to `signoff run` and are not built as commands of their own.

## Sizing

`make size` runs `blemra size cell11t --corners tt,ss,ff,sf,fs --temps -40,27,125 --trials 60 --seed 7`, an Optuna study over batch ngspice that rewrites tests/cases/sizes_cell11t.json with the widths of least pitch area that meet every cell row and the column's read rows with a 15 % guard band at every corner, and with every figure they were judged on (doc/sizing.md). It runs in the project's .venv, which holds Optuna. The study is kept in build/size/ (`--study` names another folder), so an interrupted run resumes where it stopped and writes the same file. `--jobs` sets the ngspice runs at a time (nproc by default). A process corner, temperature or count that the study cannot take, or a study in which no trial meets every row, stops the command with one line starting `error:` and leaves the sizes file untouched.

## Benches

`python3 -m blemra bench write --corner ss --temp 125` runs `signoff sim signoff/sram11t.toml write --corner ss_125 --schematic` and prints the bench's figures. With `--extracted` it simulates the extracted cell instead, as `signoff run` does. A bench whose rows all set one supply runs there (the leak bench at the hold_leakage row's 0.6 V), and `--vdd` sets another. A bench, corner or temperature that the configuration does not hold stops the command with exit 2 before anything runs.

| bench | deck | figures |
|---|---|---|
| snm | benches/snm.sp, benches/snm_post.py | hold_snm_mv, read_snm_mv, read_hold_ratio_pct |
| write | benches/write.sp, benches/write_post.py | write_bl_mv, write_blb_mv, write_margin_mv (the smaller side) |
| drv | benches/drv.sp | drv_bl_high_mv, drv_blb_high_mv, drv_mv (the worse of the two bitline polarities) |
| leak | benches/leak.sp, benches/leak_post.py | leak_q0_na, leak_q1_na, leak_read0_na (each the worse bitline polarity), hold_leak_na (the worst state) |
| disturb | benches/disturb.sp, benches/disturb_post.py | flips, disturb_margin_mv |
| column (blemra size only, not in the configuration) | benches/column.sp | rbl_100mv_ps, dout_ps, dout_errors, dout_errors_guard, rbl_dip_mv |
| read_mc (eight cell11t and a colper, row read_correct_mc) | benches/read_mc.sp | dout_errors (DOUT not low at the end of the 5 ns window of a read 0 after a rewrite, or low as RWL rose), dout_ps |
| read (arr8x8) | benches/read.sp, benches/read_post.py | rbl_100mv_ps (the slowest read 0, with its row and column), dout_errors (of 32 reads), rbl_dip_mv, energy_fj (per bit, the largest word), reads |
| sleep (arr8x8) | benches/sleep.sp | vdda_mv, vdda_offset_mv, sleep_current_na, vdd_sleep_na, vret_sleep_na (what each supply delivers, negative when it sinks; sleep_current_na sums the two with a sinking supply counted as 0), data_errors (latches off the stored checkerboard), rbl_lost (columns whose DOUT is not high) |
| switch (pswitch, with the tile's extracted VDDA capacitance) | benches/switch.sp, benches/switch_post.py | switch_overlap_ps (the longer of the two SLEEP edges' times with both switches beyond their thresholds), vth_header_mv, vth_retention_mv (constant-current thresholds of lone devices of the switches' sizes), entry_gap_ps, exit_gap_ps |
| pattern (arr8x8) | benches/pattern.sp, typed out by benches/pattern_deck.py; benches/pattern_post.py | bit_errors (every wrong DOUT at the end of a read window), bits_checked (bits read back after the retention interval), vdda_droop_mv, switch_overlap_ps, vret_entry_fc (charge into VRET as the tile enters the sleep), vdda_close_mv, entry_ns, retention_ns |
| wake (arr8x8) | benches/wake.sp, benches/wake_post.py | first_read_ns (SLEEP falling to the end of the first read's window; 26 when a read fails or a precharge comes before VDDA is back), wake_errors, early_accesses, entry_ns (SLEEP rising to VDDA within 20 mV of VRET), vdda_up_ns, dout_dc_ns, dout_history_ns |

## Wake time

`make wake` runs the wake bench at every corner with `bisect=1`, outside CI. The bench then halves the start of the first read after SLEEP falls down to 0.1 ns, each start judged on all four of its runs, and benches/studies/wake_bisect.py writes the earliest start and first_read_ns of each corner into the wake table of doc/arr8x8.md with the commit that made it. tests/test_wake.py holds the datasheet's wake time in benches/wake.sp and benches/pattern_deck.py to at least the table's start at every corner. It runs `JOBS` corners at a time.

## Second extraction

`make pex2` extracts arr8x8 a second time with klayout-pex (its 2.5D engine, in a Python 3.12 venv of its own, .venv-kpex, made from `python3.12` on PATH; `make pex2 KPEX_PYTHON=/path/to/python3.12` takes another) and compares the total capacitance of each RBL and of BL[0] with Magic's extraction through `blemra pex MAGIC KPEX`, outside CI. The results and a hand figure for RBL[0] are in doc/extraction.md.

## Read yield

`make yield` runs benches/studies/read_yield.py on the committed sizes, outside CI. It moves the threshold of each read-path device of the sizing column by gate offsets at ss_m40 and sf_m40, finds the distance to a failing read 0 along the first-order worst direction and along the direction that `blemra size` uses, and compares that estimate with kit mismatch samples at one point. It runs four ngspice runs at a time and keeps its run folders under /tmp/blemra-studies/read_yield. The results are in benches/studies/read_yield.md.

## Folders

| folder | holds |
|---|---|
| blemra/ | the package: tech (layers and rules), prim/ (MosStack, CrossPair, TapRing, Strap, Tiler), cells/, size/ (the sizing study), array, netlist, cli |
| schematic/ | hand-written SPICE templates of every cell |
| benches/ | signoff bench decks and their post scripts; studies/ holds one-off study decks |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for deliberate test bugs |
| doc/ | design notes and the design review table |
