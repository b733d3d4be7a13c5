column: RBL read time and sensed data of an 8-row cell11t column, read 0 after a rewrite and the mirror read 1

* The runner must set rbl_wire (the RBL wire capacitance), because ngspice keeps the last .param of a name,
* so a default here would override the runner's value.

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

* COLUMN PERIPHERY
* The keeper is long and narrow so that it holds RBL against the leakage of the
* other rows but never stalls a read 0.
.subckt column_periphery RBL PRE_N DOUT VDD VSS
Xprecharge RBL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xsense_p SENSE RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
Xsense_n SENSE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xkeeper RBL SENSE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
Xout_p DOUT SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
Xout_n DOUT SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Cdout DOUT VSS 5f
.ends column_periphery

* COLUMN A
* The selected cell reads 1, is written to 0 and reads 0. The other rows hold 1.
Xsel_a WL BL_A BLB_A RWL RBL_A VDDA VSS cell11t
Xa1 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa2 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa3 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa4 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa5 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa6 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Xa7 WL_OTHER BL_A BLB_A RWL_OTHER RBL_A VDDA VSS cell11t
Cwire_a RBL_A VSS {rbl_wire}
Xperiphery_a RBL_A PRE_N DOUT_A VDD VSS column_periphery
Vbl_a BL_A 0 pwl(0 {vdd} {rewrite} {vdd} {rewrite + edge} 0)
Vblb_a BLB_A 0 pwl(0 0 {rewrite} 0 {rewrite + edge} {vdd})

* COLUMN B
* The selected cell reads 0, is written to 1 and reads 1. The other rows hold
* the state a read 0 leaves (G9 high, N at ground), so their M11 leaks RBL down.
Xsel_b WL BL_B BLB_B RWL RBL_B VDDA VSS cell11t
Xb1 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb2 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb3 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb4 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb5 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb6 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Xb7 WL_OTHER BL_B BLB_B RWL_OTHER RBL_B VDDA VSS cell11t
Cwire_b RBL_B VSS {rbl_wire}
Xperiphery_b RBL_B PRE_N DOUT_B VDD VSS column_periphery
Vbl_b BL_B 0 pwl(0 0 {rewrite} 0 {rewrite + edge} {vdd})
Vblb_b BLB_B 0 pwl(0 {vdd} {rewrite} {vdd} {rewrite + edge} 0)

* WORDLINES
* Every WL and the other rows' RWL are high at time 0, so the operating point
* writes the first data and leaves the other rows as a finished read does. It
* settles G8 and G9 higher than a read of one window would (G9 at 0.9 V against
* about 0.65 V at ss_m40). N of the other rows then sits higher in column A and
* more firmly at ground in column B, the slower read 0 and the larger dip.
Vwl WL 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0 {rewrite + 0.5n} 0 {rewrite + 0.5n + edge} {vdd}
+ {rewrite + 1.5n} {vdd} {rewrite + 1.5n + edge} 0)
Vrwl RWL 0 pwl(0 0 {first_read} 0 {first_read + edge} {vdd} {first_read + read_window} {vdd}
+ {first_read + read_window + edge} 0 {second_read} 0 {second_read + edge} {vdd}
+ {second_read + read_window} {vdd} {second_read + read_window + edge} 0)
Vwl_other WL_OTHER 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0)
Vrwl_other RWL_OTHER 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)

* PRECHARGE
* Released 0.1 ns before each RWL rise and applied again 0.1 ns after its fall. Releasing it lifts RBL
* some 50 mV above VDD through the pmos overlap, and the keeper hardly pulls it back. The swing and the
* dip are therefore taken from the lower of VDD and RBL's level at the RWL rise, so the lift never counts
* as swing.
Vpre_n PRE_N 0 pwl(0 0 {first_read - 0.1n - edge} 0 {first_read - 0.1n} {vdd}
+ {first_read + read_window + 0.1n} {vdd} {first_read + read_window + 0.1n + edge} 0
+ {second_read - 0.1n - edge} 0 {second_read - 0.1n} {vdd})

* STEP CONTROL
* The corners of these pulse trains are breakpoints, so the step stays under
* 5 ps for 0.4 ns around each edge of the tested RWL pulse, where RWL couples
* into RBL. With the 0.1 ns step alone the dip came out 6 mV shallow at ss_m40,
* and a 5 ps step through the whole read cost four times the run time for under
* 0.3 % on any figure.
Vgrid_rise GRID_RISE 0 pulse(0 1 {second_read - 100p} 5p 5p 5p 20p 20)
Vgrid_fall GRID_FALL 0 pulse(0 1 {second_read + read_window - 100p} 5p 5p 5p 20p 20)

.tran 10p {stop} 0 0.1n

.control
set num_threads=1
run

let supply = @vvdd[dc]
let half = supply / 2
let guard = 0.85
let swing = 0.1

* TESTED READ
* A measure that fails keeps the value set before it, out of range on purpose.
let rwl_on = -1
let rwl_off = -1
meas tran rwl_on when v(rwl)=$&half rise=2
meas tran rwl_off when v(rwl)=$&half fall=2
if rwl_on < 0 or rwl_off < rwl_on
  echo column: the tested RWL pulse was not found
  quit 1
end
let guard_time = rwl_on + guard * (rwl_off - rwl_on)

* SAMPLES
* These can only fail in a broken run, which then prints no figure.
let missing = -1e30
let rbl_a_start = missing
let rbl_b_start = missing
let rbl_b_low = missing
let dout_a_start = missing
let dout_a_end = missing
let dout_b_end = missing
let dout_a_guard = missing
let dout_b_guard = missing
meas tran rbl_a_start find v(rbl_a) at=$&rwl_on
meas tran rbl_b_start find v(rbl_b) at=$&rwl_on
meas tran rbl_b_low min v(rbl_b) from=$&rwl_on to=$&rwl_off
meas tran dout_a_start find v(dout_a) at=$&rwl_on
meas tran dout_a_end find v(dout_a) at=$&rwl_off
meas tran dout_b_end find v(dout_b) at=$&rwl_off
meas tran dout_a_guard find v(dout_a) at=$&guard_time
meas tran dout_b_guard find v(dout_b) at=$&guard_time
if rbl_a_start = missing or rbl_b_start = missing or rbl_b_low = missing
  echo column: an RBL sample failed
  quit 1
end
if dout_a_start = missing or dout_a_end = missing or dout_b_end = missing or dout_a_guard = missing or dout_b_guard = missing
  echo column: a DOUT sample failed
  quit 1
end

* READ 0 OF COLUMN A
* A crossing after RWL has fallen is not part of the read.
let rbl_a_level = rbl_a_start
if rbl_a_level > supply
  let rbl_a_level = supply
end
let rbl_a_target = rbl_a_level - swing
let rbl_a_cross = -1
let dout_a_fall = -1
meas tran rbl_a_cross when v(rbl_a)=$&rbl_a_target fall=1 from=$&rwl_on to=$&rwl_off
meas tran dout_a_fall when v(dout_a)=$&half fall=1 from=$&rwl_on to=$&rwl_off

* ERRORS
* Column A must read DOUT low and column B DOUT high. A read 0 shows nothing when DOUT was already low
* as RWL rose (an RBL that was never precharged), so that also counts against column A.
let dout_errors = 0
let dout_errors_guard = 0
if dout_a_start <= half or dout_a_end >= half
  let dout_errors = dout_errors + 1
end
if dout_b_end <= half
  let dout_errors = dout_errors + 1
end
if dout_a_start <= half or dout_a_guard >= half
  let dout_errors_guard = dout_errors_guard + 1
end
if dout_b_guard <= half
  let dout_errors_guard = dout_errors_guard + 1
end

* FIGURES
if rbl_a_start < supply - swing
  echo column: RBL of column A was not precharged when RWL rose
else
  if rbl_a_cross > 0
    let rbl_100mv_ps = (rbl_a_cross - rwl_on) * 1e12
    echo "rbl_100mv_ps = $&rbl_100mv_ps"
  else
    echo column: RBL of column A did not fall 100 mV within the read window
  end
end
if dout_a_fall > 0
  let dout_ps = (dout_a_fall - rwl_on) * 1e12
  echo "dout_ps = $&dout_ps"
else
  echo column: DOUT of column A did not fall within the read window
end
echo "dout_errors = $&dout_errors"
echo "dout_errors_guard = $&dout_errors_guard"
let rbl_b_level = rbl_b_start
if rbl_b_level > supply
  let rbl_b_level = supply
end
let rbl_dip_mv = (rbl_b_level - rbl_b_low) * 1e3
if rbl_dip_mv < 0
  let rbl_dip_mv = 0
end
echo "rbl_dip_mv = $&rbl_dip_mv"
.endc

.end
