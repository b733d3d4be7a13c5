# Second extraction of arr8x8

Sign-off extracts every cell with Magic (wiring capacitance only, `signoff extract`). We extract arr8x8 a second time with klayout-pex (kpex) and compare the total capacitance of RBL[0] to RBL[7] and of BL[0] between the two. They must agree within 20 % of Magic's figure. A larger difference is a miss, printed with both figures, and the comparison still exits 0.

A net's total capacitance is the sum of every capacitor with one terminal on that net and the other on any other net, so coupling capacitors count in full and capacitors to VSS or the substrate are included. A capacitor with both terminals on the net is left out. Neither extraction holds device capacitance: the junctions and gates on RBL come from the models through the devices' ad, as, pd and ps.

## Flow

`make pex2` runs outside CI. It works as follows:

- installs .venv-kpex (klayout-pex 0.6.12 on Python 3.12) if it is missing,
- runs `signoff extract signoff/sram11t.toml arr8x8` if build/extracted/arr8x8.spice is missing or older than build/arr8x8.gds,
- writes build/kpex/arr8x8_labelled.gds, a copy of the tile with a top-level Metal3 label on each column's BL, BLB and RBL,
- runs `kpex extract --pdk ihp-sg13g2 --2.5D --mode CC` on that copy with its own TMPDIR, writing build/kpex/arr8x8.spice,
- runs `blemra pex build/extracted/arr8x8.spice build/kpex/arr8x8.spice`.

The labelled copy is needed because KLayout names a net only from a label in the cell that holds the whole net. The bitlines are labelled inside colper alone, so kpex calls them $N on the plain tile. A column's colper is found from the tile's own DIN[c] port label, and the copy differs from the tile only by the 24 labels.

The 2.5D engine is kpex's analytical engine and needs no field solver. FasterCap is not on the machine, and kpex's Magic engine was not used because it would repeat the extractor we compare against. kpex runs its own KLayout LVS first against a dummy schematic, which reports that the netlists don't match. Only the connectivity of that run is used.

### Net names

`blemra pex` maps each extractor's spelling to one form before it sums (blemra/checks/pex_compare.py, `canonical`):

| extractor | example | mapped to |
|---|---|---|
| Magic, as signoff writes it | rbl[0], xr0c0_q | RBL[0], XR0C0_Q |
| kpex | RBL[0], \$10.Q | RBL[0], $10_Q |

Names are put in upper case, a backslash before $ is removed, a bus bit written <i> becomes [i] and the hierarchy separators '.' and '/' become '_'. A requested net that appears under two spellings in one netlist is refused, as is a missing file, a requested net with no capacitor and a line that can't be read.

## Results

Run on 2026-12-25 with `make pex2` on the layouts drawn at 626dc51, the head of main after the cell was resized (Magic 8.3.629, klayout-pex 0.6.12, KLayout 0.30.8 for kpex's LVS):

| net | Magic (fF) | kpex 2.5D (fF) | difference | result |
|---|---|---|---|---|
| RBL[0] | 10.515 | 6.802 | -35.3 % | miss |
| RBL[1] | 10.513 | 6.789 | -35.4 % | miss |
| RBL[2] | 10.513 | 6.790 | -35.4 % | miss |
| RBL[3] | 10.517 | 6.813 | -35.2 % | miss |
| RBL[4] | 10.512 | 6.786 | -35.4 % | miss |
| RBL[5] | 10.513 | 6.786 | -35.4 % | miss |
| RBL[6] | 10.513 | 6.788 | -35.4 % | miss |
| RBL[7] | 10.533 | 6.846 | -35.0 % | miss |
| BL[0] | 13.415 | 8.228 | -38.7 % | miss |

Every net misses the 20 % limit, and kpex is lower on every one by 35 to 39 %, as it was on the layout before the resize. The gap is spread over all neighbours rather than one missing term. On RBL[0] kpex gives 1.46 fF to VSS against Magic's 1.92 fF, 0.95 fF to BLB[0] against 1.85 fF, 1.03 fF to VDDA against 1.86 fF and 0.58 fF to the column's SENSE against 1.02 fF. kpex names VDDA $121, because VDDA has no label at the top of the tile. We have not found which extractor is nearer the truth. A field-solver run of one column would settle it.

One `make pex2` took 7 min 7 s. That run installed .venv-kpex afresh (23 s) but found the layouts built and Magic's extraction current, so neither was run again. Alone, `signoff extract` on the tile takes 2.5 s. kpex took 6 min 38 s, nearly all of it in the 2.5D engine, which used one core despite `--threads 3`. Its LVS took 6 s. kpex's own output goes to build/kpex/extract.out, because a file named kpex.log in kpex's output folder does not survive the run.

## Hand figure

RBL[0] runs on Metal3, 0.2 um wide and 55.9 um long from its colper to the top of the core, with Metal1 and Metal2 pieces under the via stacks of the eight M11 drains and in colper. The geometry was measured on build/arr8x8.gds at 626dc51 with klayout.db (blemra/checks/wiring.py, Metal1 to Metal3 joined through Via1 and Via2). The coefficients are the kit's, from libs.tech/magic/ihp-sg13g2-extract.tech, nominal variant (kpex's tech file for ihp-sg13g2 holds the same values).

| part | measure | coefficient | aF |
|---|---|---|---|
| Metal1, area over substrate | 1.438 um2 | 35.015 aF/um2 | 50 |
| Metal1, fringe | 19.42 um | 39.585 aF/um | 769 |
| Metal2, area over substrate | 1.996 um2 | 18.180 aF/um2 | 36 |
| Metal2, fringe | 21.68 um | 34.798 aF/um | 754 |
| Metal3, area over substrate | 11.189 um2 | 11.994 aF/um2 | 134 |
| Metal3, fringe | 112.29 um | 31.352 aF/um | 3521 |
| Metal3 beside VDDA pieces in the core | 4 x 9.57 um at 1.04 um | 37.679 aF / (s - 0.045 um) | 1450 |
| Metal3 beside SENSE in colper, left | 5.13 um at 0.31 um | same | 729 |
| Metal3 beside BL[0], rest of the left side | 12.535 um at 2.105 um | same | 229 |
| Metal3 beside SENSE in colper, right | 3.175 um at 0.37 um | same | 368 |
| Metal3 beside BLB[0] | 52.11 um at 1.375 um | same | 1476 |
| total | | | 9517 |

Only the nearest Metal3 line on each side is counted. On the left, BL[0] runs 52.77 um beside RBL[0], and the four VDDA pieces and 1.955 um of the SENSE piece lie in front of it, because that piece starts 3.175 um below BL[0]. On the right, the SENSE piece lies wholly below BLB[0]. BL[1] lies behind BLB[0] and is left out. The figure ignores the lateral coupling of the Metal1 and Metal2 pieces and the overlap with wires below the line, which make it low, and it keeps the full fringe to substrate beside a near neighbour, which makes it high.

The hand figure of 9.52 fF lies 9.5 % under Magic's 10.52 fF and 40 % over kpex's 6.80 fF. tests/test_pex_compare.py holds the hand figure within 35 % of Magic's extraction, a window that a factor of 2 in Magic's figure in either direction would leave. It also measures the geometry again so that a layout change can't leave the stated numbers stale. Both tests fail, rather than skip, when build/arr8x8.gds is not built or signoff is not on PATH. Magic is 10 % over the hand figure and kpex 29 % under it, so the hand figure rules out a factor of 2 in either extractor, but it can't decide between them.

## Not done

- The 20 % agreement is not met. It is a miss of 35 to 39 % on every compared net, with kpex lower.
- No field-solver reference: FasterCap and FastCap2 are not installed, so neither extractor was checked against a solve.
- Only RBL[0] has a hand figure. BL[0] and the other columns rely on the extractors alone, though RBL[1] to RBL[7] agree with RBL[0] within 0.2 % in Magic's extraction and 0.7 % in kpex's.
- kpex's RC mode and its Magic engine were not run.
