colper levels: the write drivers follow DIN and DOUT follows the sensed RBL

* The runner sets din_level and rbl_level.
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vdin DIN 0 {din_level}
Vrbl RBL 0 {rbl_level}
Vpre PRE_N 0 {vdd}
Xdut DIN DOUT PRE_N BL BLB RBL VDD VSS colper
Cdout DOUT VSS 5f

.control
set num_threads=1
op
let bl = v(bl)
let blb = v(blb)
let dout = v(dout)
let sense = v(xdut.sense)
echo "bl_v = $&bl"
echo "blb_v = $&blb"
echo "dout_v = $&dout"
echo "sense_v = $&sense"

* SENSE THRESHOLD
* RBL swept down from 1.2 V: the level at which DOUT passes half the supply.
dc vrbl 1.2 0 -0.005
let supply = @vvdd[dc]
let half = supply / 2
meas dc trip when v(dout)=$&half fall=1
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
