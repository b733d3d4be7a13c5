ramp: write of QB low by a slow BLB ramp, a second simulation of the write bench

Xdut WL BL BLB RWL RBL VDDA VSS cell11t

Vvdd VDDA 0 {vdd}
Vvss VSS 0 0
Vwl WL 0 {vdd}
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}
Vbl BL 0 {vdd}
Vblb BLB 0 pwl(0 {vdd} 10n {vdd} 1210n 0)
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
tran 0.1n 1210n 0 0.1n
meas tran flip_v find v(blb) when v(xdut.q)=v(xdut.qb) cross=1
let ramp_flip_mv = flip_v * 1000
echo "ramp_flip_mv = $&ramp_flip_mv"
.endc

.end
