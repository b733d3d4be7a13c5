# blemra

blemra draws a decoupled-read 11T SRAM bitcell for IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) from a small set of Python layout primitives. The array supply drops to a 0.6 V retention rail between bursts, and the cell keeps its read port off the storage nodes so that a read looks like a hold to the latch.

## Getting started

On a fresh machine, from the repository's root:

    make        # creates .venv and builds every layout and netlist from source
    make test   # unit tests, then signoff run signoff/sram11t.toml

The project needs these tools on PATH: `signoff` (the sign-off command), `klayout`, `ngspice`, `magic` and `netgen`, with the IHP SG13G2 kit under `$PDK_ROOT`. Python packages (klayout and pytest) are installed into `.venv` by `make`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, with its reason.

## Layout

| command | writes |
|---|---|
| `python3 -m blemra cell cell11t --sizes tests/cases/sizes_cell11t.json -o build/cell11t.gds` | the cell's GDS, and its schematic netlist in `build/spice/cell11t.spice` |

The generator runs under `klayout -zz -r`, because the kit's SG13_dev PCell library is only registered there; the `blemra` command starts it with `KLAYOUT_PATH` pointing at the kit. A missing or garbled sizes file, or a width off the 10 nm grid, stops the command with an error and writes nothing.

## Folders

| folder | holds |
|---|---|
| blemra/ | the package: tech (layers and rules), prim/ (MosStack, CrossPair, TapRing, Strap), cells/, netlist, cli |
| schematic/ | hand-written SPICE templates of every cell |
| benches/ | signoff bench decks and their post scripts; studies/ holds one-off study decks |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for deliberate test bugs |
| doc/ | design notes and the design review table |
