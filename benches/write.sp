write: both-sides write margin of cell11t

* Cell A holds Q = 1 and BL is pulled down, cell B holds QB = 1 and BLB is
* pulled down. Each cell has its own sweep from 0 to twice the supply. In the
* first half the held bitline rises from 0 to the supply, which writes the 1
* and leaves a single solution to start from. In the second half the pulled
* bitline falls from the supply to 0, and the sweep follows the held state
* until the cell flips.
Xdut WL BL BLB RWL RBL VDDA VSS cell11t
Xmirror WL BL_B BLB_B RWL RBL VDDA VSS cell11t

* SUPPLY AND TERMINALS
Vvdd VDDA 0 {vdd}
Vvss VSS 0 0
Vwl WL 0 {vdd}
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}

* BITLINES
Vsweep_a sweep_a 0 0
Bheld_a held_a 0 V = min(v(sweep_a), {vdd})
Bpulled_a pulled_a 0 V = {vdd} - max(v(sweep_a) - {vdd}, 0)
Rbl BL pulled_a 1m
Rblb BLB held_a 1m
Vsweep_b sweep_b 0 0
Bheld_b held_b 0 V = min(v(sweep_b), {vdd})
Bpulled_b pulled_b 0 V = {vdd} - max(v(sweep_b) - {vdd}, 0)
Rbl_b BL_B held_b 1m
Rblb_b BLB_B pulled_b 1m

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]
let top = 2 * supply

* One sweep for each cell. When one cell flips, ngspice may restart the
* operating point from scratch, which can throw a second cell in the same
* sweep into either state.
dc vsweep_a 0 $&top 1m
wrdata write_bl.dat v(pulled_a) v(held_a) v(xdut.q) v(xdut.qb)
dc vsweep_b 0 $&top 1m
wrdata write_blb.dat v(pulled_b) v(held_b) v(xmirror.q) v(xmirror.qb)
.endc

.end
