read_mc: read 0 after a rewrite on an 8-row column of extracted cell11t and colper, for mismatch samples

* TIMING
.param read_window=5n
.param edge=50p
.param first_read=1.5n
.param rewrite={first_read + read_window + 0.5n}
.param second_read={rewrite + 2.5n}
.param stop={second_read + read_window + 0.5n}

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvdda VDDA 0 {vdd}
Vvss VSS 0 0

* COLUMN
* Row 7 lies farthest from colper and is the tested cell. It reads 1, is written to 0 and reads 0, while the
* other rows hold 1.
Xrow7 WL BL BLB RWL RBL VDDA VSS cell11t
Xrow6 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow5 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow4 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow3 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow2 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow1 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xrow0 WL_OTHER BL BLB RWL_OTHER RBL VDDA VSS cell11t
Xcolper DIN DOUT PRE_N BL BLB RBL VDD VSS colper
Cdout DOUT VSS 5f

* RBL WIRE
* Summing every capacitor on the net, each RBL of the extracted arr8x8 carries 10.512 to 10.533 fF (rbl[0]
* 10.515 fF), the extracted cell11t 0.929 fF and colper 3.031 fF. Eight cells and colper hold 10.462 fF, so the
* tile adds 0.05 to 0.07 fF of joints between the cells and colper. The largest is taken. The sizes of the two
* earlier sizing studies gave the same joints.
Cwire RBL VSS 0.07f

* WRITE DATA
* colper's driver holds BL = DIN and BLB = not DIN.
Vdin DIN 0 pwl(0 {vdd} {rewrite} {vdd} {rewrite + edge} 0)

* INITIAL STATE
* Every row starts holding 1. The operating point must not be left to write it with all eight WL high, as
* the sizing column does with ideal bitlines: colper's driver cannot hold BLB low against eight access devices,
* and at ss_m40 the operating point then kept every latch at 0, so the tested read became a read after a read 0.
.ic v(xrow0.q)={vdd} v(xrow0.qb)=0 v(xrow1.q)={vdd} v(xrow1.qb)=0 v(xrow2.q)={vdd} v(xrow2.qb)=0
+ v(xrow3.q)={vdd} v(xrow3.qb)=0 v(xrow4.q)={vdd} v(xrow4.qb)=0 v(xrow5.q)={vdd} v(xrow5.qb)=0
+ v(xrow6.q)={vdd} v(xrow6.qb)=0 v(xrow7.q)={vdd} v(xrow7.qb)=0

* WORDLINES
* The other rows' RWL is high at time 0, so the operating point leaves them as a finished read does, as in
* benches/column.sp.
Vwl WL 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0 {rewrite + 0.5n} 0 {rewrite + 0.5n + edge} {vdd}
+ {rewrite + 1.5n} {vdd} {rewrite + 1.5n + edge} 0)
Vrwl RWL 0 pwl(0 0 {first_read} 0 {first_read + edge} {vdd} {first_read + read_window} {vdd}
+ {first_read + read_window + edge} 0 {second_read} 0 {second_read + edge} {vdd}
+ {second_read + read_window} {vdd} {second_read + read_window + edge} 0)
Vwl_other WL_OTHER 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0)
Vrwl_other RWL_OTHER 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)

* PRECHARGE
Vpre_n PRE_N 0 pwl(0 0 {first_read - 0.1n - edge} 0 {first_read - 0.1n} {vdd}
+ {first_read + read_window + 0.1n} {vdd} {first_read + read_window + 0.1n + edge} 0
+ {second_read - 0.1n - edge} 0 {second_read - 0.1n} {vdd})

* STEP CONTROL
* Breakpoints keep the step under 5 ps for 0.4 ns around each edge of the tested RWL pulse, where RWL
* couples into RBL and G9, as in benches/column.sp.
Vgrid_rise GRID_RISE 0 pulse(0 1 {second_read - 100p} 5p 5p 5p 20p 20)
Vgrid_fall GRID_FALL 0 pulse(0 1 {second_read + read_window - 100p} 5p 5p 5p 20p 20)

.tran 10p {stop} 0 0.1n

.control
set num_threads=1
run

let supply = @vvdd[dc]
let half = supply / 2

* TESTED READ
* A measure that fails keeps the value set before it, out of range on purpose.
let rwl_on = -1
let rwl_off = -1
meas tran rwl_on when v(rwl)=$&half rise=2
meas tran rwl_off when v(rwl)=$&half fall=2
if rwl_on < 0 or rwl_off < rwl_on
  echo read_mc: the tested RWL pulse was not found
  quit 1
end

* SAMPLES
let missing = -1e30
let first_off = -1
let dout_first = missing
let dout_start = missing
let dout_end = missing
meas tran first_off when v(rwl)=$&half fall=1
meas tran dout_first find v(dout) at=$&first_off
meas tran dout_start find v(dout) at=$&rwl_on
meas tran dout_end find v(dout) at=$&rwl_off
if first_off < 0 or dout_first = missing or dout_start = missing or dout_end = missing
  echo read_mc: a DOUT sample failed
  quit 1
end

* HISTORY
* The tested read only means something after a read 1, so a run whose first read did not give DOUT high is
* void, never a pass.
if dout_first <= half
  echo read_mc: the first read did not read 1
  quit 1
end

* ERRORS
* DOUT must be low at the end of the window. A DOUT already low as RWL rose shows nothing (an RBL that was
* never precharged), so that counts as an error too.
let dout_errors = 0
if dout_start <= half or dout_end >= half
  let dout_errors = 1
end
echo "dout_errors = $&dout_errors"

* DOUT TIME
* This measure fails whenever DOUT stays high, which is the error above, so the bench lists it in may_fail.
let dout_fall = -1
meas tran dout_fall when v(dout)=$&half fall=1 from=$&rwl_on to=$&rwl_off
if dout_fall > 0
  let dout_ps = (dout_fall - rwl_on) * 1e12
  echo "dout_ps = $&dout_ps"
else
  echo read_mc: DOUT did not fall within the read window
end
.endc

.end
