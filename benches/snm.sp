snm: hold and read butterflies of cell11t

Xdut WL BL BLB RWL RBL VDDA VSS cell11t

* SUPPLY AND TERMINALS
Vvdd VDDA 0 {vdd}
Vvss VSS 0 0
Vwl WL 0 0
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}

* STORAGE NODE DRIVERS
* A source cannot be taken out of the circuit between sweeps, so each storage
* node is driven through a resistor that is 1 mohm during its own sweep and
* 1 Tohm otherwise. The curves use the node voltages, not the source values.
Vforce_q force_q 0 0
Rforce_q force_q xdut.q 1T
Vforce_qb force_qb 0 0
Rforce_qb force_qb xdut.qb 1T

.control
set wr_singlescale
set wr_vecnames
let supply = @vvdd[dc]

* HOLD
alter rforce_q resistance = 1m
dc vforce_q 0 $&supply 1m
wrdata hold_force_q.dat v(xdut.q) v(xdut.qb)
alter rforce_q resistance = 1T
alter rforce_qb resistance = 1m
dc vforce_qb 0 $&supply 1m
wrdata hold_force_qb.dat v(xdut.q) v(xdut.qb)

* READ
alter vrwl dc = $&supply
alter rforce_q resistance = 1m
alter rforce_qb resistance = 1T
dc vforce_q 0 $&supply 1m
wrdata read_force_q.dat v(xdut.q) v(xdut.qb)
alter rforce_q resistance = 1T
alter rforce_qb resistance = 1m
dc vforce_qb 0 $&supply 1m
wrdata read_force_qb.dat v(xdut.q) v(xdut.qb)
.endc

.end
