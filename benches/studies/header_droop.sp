header_droop: VDDA droop in a full-row write, entry and wake times of the tile schematic

* The runner includes build/spice/arr8x8.spice and sets vdd.

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vvss VSS 0 0

Xdut WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 PRE_N DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SLEEP VDD VRET VSS arr8x8

* STIMULUS
* Every WL is high at time 0, so the operating point writes 0 into all 64 cells. Row 0 is written with 0
* again at 1 ns, then with 1 at 4 ns, which flips all eight bits through the header. The tile sleeps from
* 8 ns to 20 ns.
Vdin DIN_ALL 0 pwl(0 0 3n 0 3.05n {vdd})
Vdin0 DIN0 DIN_ALL 0
Vdin1 DIN1 DIN_ALL 0
Vdin2 DIN2 DIN_ALL 0
Vdin3 DIN3 DIN_ALL 0
Vdin4 DIN4 DIN_ALL 0
Vdin5 DIN5 DIN_ALL 0
Vdin6 DIN6 DIN_ALL 0
Vdin7 DIN7 DIN_ALL 0
Vwl0 WL0 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0)
Vwl_other WL_OTHER 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
Vwl1 WL1 WL_OTHER 0
Vwl2 WL2 WL_OTHER 0
Vwl3 WL3 WL_OTHER 0
Vwl4 WL4 WL_OTHER 0
Vwl5 WL5 WL_OTHER 0
Vwl6 WL6 WL_OTHER 0
Vwl7 WL7 WL_OTHER 0
Vrwl0 RWL0 0 0
Vrwl1 RWL1 0 0
Vrwl2 RWL2 0 0
Vrwl3 RWL3 0 0
Vrwl4 RWL4 0 0
Vrwl5 RWL5 0 0
Vrwl6 RWL6 0 0
Vrwl7 RWL7 0 0
Vpre PRE_N 0 {vdd}
Vsleep SLEEP 0 pwl(0 0 8n 0 8.05n {vdd} 20n {vdd} 20.05n 0)

.tran 10p 30n

.control
set num_threads=1
run
let supply = @vvdd[dc]

* DROOP
meas tran vdda_low min v(xdut.vdda) from=4n to=5.5n
let droop_mv = (supply - vdda_low) * 1000
echo "droop_mv = $&droop_mv"
meas tran flipped find v(xdut.xr0c7.q) at=7n
echo "q_after_write = $&flipped"

* ENTRY AND WAKE
* From SLEEP at half swing, to VDDA within 20 mV of VRET and of VDD.
let low_target = 0.62
let high_target = supply - 0.02
meas tran asleep when v(xdut.vdda)=$&low_target fall=1 from=8n
meas tran awake when v(xdut.vdda)=$&high_target rise=1 from=20n
let entry_ns = (asleep - 8.025n) * 1e9
let wake_ns = (awake - 20.025n) * 1e9
meas tran vdda_sleep find v(xdut.vdda) at=19.9n
echo "entry_ns = $&entry_ns"
echo "wake_ns = $&wake_ns"
echo "vdda_sleep = $&vdda_sleep"
.endc
.end
