leak: hold leakage of cell11t with VDDA at the retention supply and the periphery at 1.2 V

* The currents are tens of pA, under the default abstol of 1 pA
.option abstol=1e-16 reltol=1e-5

* The tile keeps its periphery on VDD while only VDDA falls to the retention
* rail, so the bitline drivers, wordlines and RBL precharge stay at 1.2 V. The
* leakage row sets vdd to 0.6 V, so this level must not follow vdd.
.param periphery=1.2

* TILE BIAS
* The state is written, and for a read 0 also read, at 1.2 V. VDDA then falls
* to vdd while BL and BLB move to one polarity and RBL stays precharged.
.subckt tile_bias WL BL BLB RWL RBL VDDA VSS q_level=0 read_level=0 bl_sleep=0 blb_sleep=0
Vvdda VDDA 0 pwl(0 {periphery} 4n {periphery} 5n {vdd})
Vvss VSS 0 0
Vwl WL 0 pwl(0 0 0.2n 0 0.25n {periphery} 0.8n {periphery} 0.85n 0)
Vrwl RWL 0 pwl(0 0 1.5n 0 1.55n {read_level} 3n {read_level} 3.05n 0)
Vbl BL 0 pwl(0 {q_level} 4n {q_level} 5n {bl_sleep})
Vblb BLB 0 pwl(0 {periphery - q_level} 4n {periphery - q_level} 5n {blb_sleep})
Vrbl RBL 0 {periphery}
.ends tile_bias

* TIME STEP
* Vticks drives nothing. Its corners every 0.1 ns are breakpoints, so the step
* stays at or under 0.1 ns through the write, the read and the VDDA fall. A
* coarser step there moves the G9 level that the read leaves.
Vticks ticks 0 pwl(0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0
+ 1n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0
+ 2n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0
+ 3n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0 3.9n 0
+ 4n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0
+ 5n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6n 0)

* CELLS
* Xdut holds the read-0 state with BL high, the worst case at the first sizes.
Xdut WL BL BLB RWL RBL VDDA VSS cell11t
Xbias_read0_bl_high WL BL BLB RWL RBL VDDA VSS tile_bias read_level={periphery} bl_sleep={periphery}
Xcell_read0_blb_high wl_read0_blb_high bl_read0_blb_high blb_read0_blb_high rwl_read0_blb_high
+ rbl_read0_blb_high vdda_read0_blb_high vss_read0_blb_high cell11t
Xbias_read0_blb_high wl_read0_blb_high bl_read0_blb_high blb_read0_blb_high rwl_read0_blb_high
+ rbl_read0_blb_high vdda_read0_blb_high vss_read0_blb_high tile_bias read_level={periphery} blb_sleep={periphery}
Xcell_q0_bl_high wl_q0_bl_high bl_q0_bl_high blb_q0_bl_high rwl_q0_bl_high
+ rbl_q0_bl_high vdda_q0_bl_high vss_q0_bl_high cell11t
Xbias_q0_bl_high wl_q0_bl_high bl_q0_bl_high blb_q0_bl_high rwl_q0_bl_high
+ rbl_q0_bl_high vdda_q0_bl_high vss_q0_bl_high tile_bias bl_sleep={periphery}
Xcell_q0_blb_high wl_q0_blb_high bl_q0_blb_high blb_q0_blb_high rwl_q0_blb_high
+ rbl_q0_blb_high vdda_q0_blb_high vss_q0_blb_high cell11t
Xbias_q0_blb_high wl_q0_blb_high bl_q0_blb_high blb_q0_blb_high rwl_q0_blb_high
+ rbl_q0_blb_high vdda_q0_blb_high vss_q0_blb_high tile_bias blb_sleep={periphery}
Xcell_q1_bl_high wl_q1_bl_high bl_q1_bl_high blb_q1_bl_high rwl_q1_bl_high
+ rbl_q1_bl_high vdda_q1_bl_high vss_q1_bl_high cell11t
Xbias_q1_bl_high wl_q1_bl_high bl_q1_bl_high blb_q1_bl_high rwl_q1_bl_high
+ rbl_q1_bl_high vdda_q1_bl_high vss_q1_bl_high tile_bias q_level={periphery} bl_sleep={periphery}
Xcell_q1_blb_high wl_q1_blb_high bl_q1_blb_high blb_q1_blb_high rwl_q1_blb_high
+ rbl_q1_blb_high vdda_q1_blb_high vss_q1_blb_high cell11t
Xbias_q1_blb_high wl_q1_blb_high bl_q1_blb_high blb_q1_blb_high rwl_q1_blb_high
+ rbl_q1_blb_high vdda_q1_blb_high vss_q1_blb_high tile_bias q_level={periphery} blb_sleep={periphery}

* Start each latch in its state, so that the operating point does not settle near the metastable point
.ic v(xdut.q)=0 v(xdut.qb)={periphery}
.ic v(xcell_read0_blb_high.q)=0 v(xcell_read0_blb_high.qb)={periphery}
.ic v(xcell_q0_bl_high.q)=0 v(xcell_q0_bl_high.qb)={periphery}
.ic v(xcell_q0_blb_high.q)=0 v(xcell_q0_blb_high.qb)={periphery}
.ic v(xcell_q1_bl_high.q)={periphery} v(xcell_q1_bl_high.qb)=0
.ic v(xcell_q1_blb_high.q)={periphery} v(xcell_q1_blb_high.qb)=0

.control
set cases = ( read0_bl_high read0_blb_high q0_bl_high q0_blb_high q1_bl_high q1_blb_high )
set sources = ( vdda vss wl rwl bl blb rbl )

* KEPT VECTORS
foreach k 1 2 3 4 5 6
  foreach j 1 2 3 4 5 6 7
    save i(v.xbias_$cases[$k].v$sources[$j])
  end
end
save v(xdut.q) v(xdut.g9) v(xdut.n)

* The falling VDDA couples G8 below ground, and G8 recovers by leakage alone.
* By 50 us the Q = 0 and read-0 currents are within about 1% of the value they
* hold from 100 us to 1 ms, on the schematic and on the extracted cell, so the
* window starts there. Q = 1 settles later, while N discharges over about
* 200 us, and reads up to 16% low, far under the other two states.
* Over the wait only leakage moves the nodes, so the maximum step is 10 ns and
* truncation-error control sets the step. benches/studies/leak_step.md
* compares the figures with a 0.1 ns maximum step.
tran 10n 50.5u 49.9u 10n

* SOURCE CURRENTS
echo case $sources > leak_currents.txt
foreach k 1 2 3 4 5 6
  set row = $cases[$k]
  foreach j 1 2 3 4 5 6 7
    unlet current
    meas tran current avg i(v.xbias_$cases[$k].v$sources[$j]) from=50u to=50.5u
    set row = "$row $&current"
  end
  echo $row >> leak_currents.txt
end

* READ-0 STATE
meas tran q_level find v(xdut.q) at=50.5u
meas tran g9_level find v(xdut.g9) at=50.5u
meas tran n_level find v(xdut.n) at=50.5u
let q_mv = q_level * 1000
let g9_mv = g9_level * 1000
let n_mv = n_level * 1000
echo "leak_read0_q_mv = $&q_mv"
echo "leak_read0_g9_mv = $&g9_mv"
echo "leak_read0_n_mv = $&n_mv"
.endc

.end
