read: RBL swing, DOUT, RBL dip and read energy of arr8x8, read 0 after a rewrite and the mirror read 1

* Every row is written with 0x55 and read at the operating point. Rows 0 and 7, the rows nearest to and
* farthest from colper, are each rewritten with 0xAA, read, rewritten with 0x55 and read again. In every
* column one of the two reads is then a read 0 after a read 1 and a rewrite (the slowest read 0), and the
* other a read 1 with G9 still high from a read 0 (the largest RBL dip). Neighbouring columns read
* opposite data.

* TIMING
* read_window is the RWL width, the read time the datasheet states.
.param read_window=5n
.param edge=50p
.param lead=0.1n
.param settle=1.5n
.param write_0=1.5n
.param read_b0={write_0 + 2.5n}
.param restore_0={read_b0 + read_window + settle}
.param read_c0={restore_0 + 2.5n}
.param write_7={read_c0 + read_window + settle}
.param read_b7={write_7 + 2.5n}
.param restore_7={read_b7 + read_window + settle}
.param read_c7={restore_7 + 2.5n}
.param stop={read_c7 + read_window + settle}

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vvss VSS 0 0
Vsleep SLEEP 0 0

* DATA
* DATA is the bit of the even columns: 1, then 0 for each rewrite and 1 for each restore. Every DIN is DATA
* or its inverse through a 0 V source, so that the post script reads what was written in each column from
* the DIN it records.
Vdata DATA 0 pwl(0 {vdd} {write_0} {vdd} {write_0 + edge} 0 {restore_0} 0 {restore_0 + edge} {vdd}
+ {write_7} {vdd} {write_7 + edge} 0 {restore_7} 0 {restore_7 + edge} {vdd})
Vdatab DATAB 0 pwl(0 0 {write_0} 0 {write_0 + edge} {vdd} {restore_0} {vdd} {restore_0 + edge} 0
+ {write_7} 0 {write_7 + edge} {vdd} {restore_7} {vdd} {restore_7 + edge} 0)
Vdin0 DIN0 DATA 0
Vdin1 DIN1 DATAB 0
Vdin2 DIN2 DATA 0
Vdin3 DIN3 DATAB 0
Vdin4 DIN4 DATA 0
Vdin5 DIN5 DATAB 0
Vdin6 DIN6 DATA 0
Vdin7 DIN7 DATAB 0

* WORDLINES
* Every WL and RWL is high at time 0, so the operating point writes the first word into every row and
* leaves each row as a finished read does. It settles G8 and G9 higher than a read of one window would,
* which makes the later read 0 slower and the dip larger.
Vwl0 WL0 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+ {write_0 + 0.5n} 0 {write_0 + 0.5n + edge} {vdd} {write_0 + 1.5n} {vdd} {write_0 + 1.5n + edge} 0
+ {restore_0 + 0.5n} 0 {restore_0 + 0.5n + edge} {vdd} {restore_0 + 1.5n} {vdd} {restore_0 + 1.5n + edge} 0)
Vwl7 WL7 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0
+ {write_7 + 0.5n} 0 {write_7 + 0.5n + edge} {vdd} {write_7 + 1.5n} {vdd} {write_7 + 1.5n + edge} 0
+ {restore_7 + 0.5n} 0 {restore_7 + 0.5n + edge} {vdd} {restore_7 + 1.5n} {vdd} {restore_7 + 1.5n + edge} 0)
Vwl_other WL_OTHER 0 pwl(0 {vdd} 0.5n {vdd} {0.5n + edge} 0)
Vrwl0 RWL0 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0
+ {read_b0} 0 {read_b0 + edge} {vdd} {read_b0 + read_window} {vdd} {read_b0 + read_window + edge} 0
+ {read_c0} 0 {read_c0 + edge} {vdd} {read_c0 + read_window} {vdd} {read_c0 + read_window + edge} 0)
Vrwl7 RWL7 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0
+ {read_b7} 0 {read_b7 + edge} {vdd} {read_b7 + read_window} {vdd} {read_b7 + read_window + edge} 0
+ {read_c7} 0 {read_c7 + edge} {vdd} {read_c7 + read_window} {vdd} {read_c7 + read_window + edge} 0)
Vrwl_other RWL_OTHER 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)

* PRECHARGE
* Released 0.1 ns before each RWL rise and applied again 0.1 ns after its fall. The release lifts RBL some
* 50 mV above VDD through the pmos overlap, so swing and dip are taken from the lower of VDD and RBL at the
* RWL rise.
Vpre_n PRE_N 0 pwl(0 0
+ {read_b0 - lead - edge} 0 {read_b0 - lead} {vdd} {read_b0 + read_window + lead} {vdd} {read_b0 + read_window + lead + edge} 0
+ {read_c0 - lead - edge} 0 {read_c0 - lead} {vdd} {read_c0 + read_window + lead} {vdd} {read_c0 + read_window + lead + edge} 0
+ {read_b7 - lead - edge} 0 {read_b7 - lead} {vdd} {read_b7 + read_window + lead} {vdd} {read_b7 + read_window + lead + edge} 0
+ {read_c7 - lead - edge} 0 {read_c7 - lead} {vdd} {read_c7 + read_window + lead} {vdd} {read_c7 + read_window + lead + edge} 0)

* TILE
* 5 fF on each DOUT stands for the user's input.
Xdut WL7 WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL0
+ RWL7 RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL0
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 PRE_N
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SLEEP VDD VRET VSS arr8x8
Cdout0 DOUT0 0 5f
Cdout1 DOUT1 0 5f
Cdout2 DOUT2 0 5f
Cdout3 DOUT3 0 5f
Cdout4 DOUT4 0 5f
Cdout5 DOUT5 0 5f
Cdout6 DOUT6 0 5f
Cdout7 DOUT7 0 5f

* STEP CONTROL
* The corners of these pulse trains are breakpoints, so the step stays under 25 ps for 0.4 ns around each
* rise of a tested RWL, where RWL couples into RBL and the dip forms. On the extracted tile at tt_27 the
* figures move by under 0.1 % against 5 ps steps at both edges, at a third of the run time. With the
* 0.1 ns step alone the dip came out 3 % shallow.
Vgrid_b0 GRID_B0 0 pulse(0 1 {read_b0 - 100p} 5p 5p 5p 40p 10)
Vgrid_c0 GRID_C0 0 pulse(0 1 {read_c0 - 100p} 5p 5p 5p 40p 10)
Vgrid_b7 GRID_B7 0 pulse(0 1 {read_b7 - 100p} 5p 5p 5p 40p 10)
Vgrid_c7 GRID_C7 0 pulse(0 1 {read_c7 - 100p} 5p 5p 5p 40p 10)

.tran 10p {stop} 0 0.1n

.control
set num_threads=1
run

* WAVEFORMS
* The post script judges every read from these. ngspice gives a source's current into its positive
* terminal, so the supply current drawn reads negative.
let rbl0 = v("xdut.rbl[0]")
let rbl1 = v("xdut.rbl[1]")
let rbl2 = v("xdut.rbl[2]")
let rbl3 = v("xdut.rbl[3]")
let rbl4 = v("xdut.rbl[4]")
let rbl5 = v("xdut.rbl[5]")
let rbl6 = v("xdut.rbl[6]")
let rbl7 = v("xdut.rbl[7]")
let idd = i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata read.dat v(rwl0) v(rwl7) v(wl0) v(wl7) v(pre_n)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 idd
.endc

.end
