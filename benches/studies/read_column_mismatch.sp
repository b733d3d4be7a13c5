read_column_mismatch: read 0 after a rewrite on an 8-row RBL column under kit mismatch

* run_read_mismatch.py rewrites the next four lines for each corner and sample
.lib cornerMOSlv.lib mos_ss_mismatch
.temp -40
.option seed=1
.include ../../build/spice/cell11t.spice

* SUPPLIES
Vvdd VDD 0 1.2
Vvdda VDDA 0 1.2
Vvss VSS 0 0

* SELECTED CELL
* Read 1, write 0, precharge, then read 0. The second RWL pulse is 20 ns long,
* so the read time can afterwards be held against any shorter pulse width.
Xsel WL BL BLB RWL RBL VDDA VSS cell11t
Vwl WL 0 pwl(0 0 4.5n 0 4.55n 1.2 5.5n 1.2 5.55n 0)
Vrwl RWL 0 pwl(0 0 1.5n 0 1.55n 1.2 3.5n 1.2 3.55n 0 7.5n 0 7.55n 1.2 27.5n 1.2 27.55n 0)
Vbl BL 0 pwl(0 1.2 4n 1.2 4.05n 0)
Vblb BLB 0 pwl(0 0 4n 0 4.05n 1.2)
.ic v(xsel.q)=1.2 v(xsel.qb)=0

* UNSELECTED CELLS
* Each holds 1 with G8 left high by an earlier read, so N sits high and the
* seven cells add no current that would help the read 0.
Xu1 0 BL BLB 0 RBL VDDA VSS cell11t
Xu2 0 BL BLB 0 RBL VDDA VSS cell11t
Xu3 0 BL BLB 0 RBL VDDA VSS cell11t
Xu4 0 BL BLB 0 RBL VDDA VSS cell11t
Xu5 0 BL BLB 0 RBL VDDA VSS cell11t
Xu6 0 BL BLB 0 RBL VDDA VSS cell11t
Xu7 0 BL BLB 0 RBL VDDA VSS cell11t
.ic v(xu1.q)=1.2 v(xu1.qb)=0 v(xu1.g8)=0.6 v(xu1.g9)=0
.ic v(xu2.q)=1.2 v(xu2.qb)=0 v(xu2.g8)=0.6 v(xu2.g9)=0
.ic v(xu3.q)=1.2 v(xu3.qb)=0 v(xu3.g8)=0.6 v(xu3.g9)=0
.ic v(xu4.q)=1.2 v(xu4.qb)=0 v(xu4.g8)=0.6 v(xu4.g9)=0
.ic v(xu5.q)=1.2 v(xu5.qb)=0 v(xu5.g8)=0.6 v(xu5.g9)=0
.ic v(xu6.q)=1.2 v(xu6.qb)=0 v(xu6.g8)=0.6 v(xu6.g9)=0
.ic v(xu7.q)=1.2 v(xu7.qb)=0 v(xu7.g8)=0.6 v(xu7.g9)=0

* RBL LOAD
Ccolumn RBL 0 12f
Cwire RBL 0 5f

* PRECHARGE
Vpre_n PRE_N 0 pwl(0 0 1n 0 1.05n 1.2 4n 1.2 4.05n 0 7n 0 7.05n 1.2)
Xpre RBL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SENSE AND KEEPER
Xsense_p SENSE RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
Xsense_n SENSE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
Xkeeper RBL SENSE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
Xout_p DOUT SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
Xout_n DOUT SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Cdout DOUT 0 5f

.control
set num_threads=1
save all @n.xsel.xm11.nsg13_lv_nmos[ids] @n.xkeeper.nsg13_lv_pmos[ids]
tran 10p 27.6n 0 0.1n

* READ 1
meas tran dout_read1_min min v(dout) from=1.55n to=3.5n

* READ 0 AFTER THE REWRITE
meas tran q_after_write find v(xsel.q) at=7n
meas tran g9_before_read find v(xsel.g9) at=7.5n
meas tran rbl_min min v(rbl) from=7.5n to=27.5n
meas tran t_rbl100 trig v(rwl) val=0.6 td=7n rise=1 targ v(rbl) val=1.1 td=7n fall=1
meas tran t_dout trig v(rwl) val=0.6 td=7n rise=1 targ v(dout) val=0.6 td=7n fall=1
meas tran rbl_at_sense find v(rbl) when v(sense)=0.6 td=7.5n rise=1
meas tran cell_at_1v1 find @n.xsel.xm11.nsg13_lv_nmos[ids] when v(rbl)=1.1 td=7.5n fall=1
meas tran keeper_at_1v1 find @n.xkeeper.nsg13_lv_pmos[ids] when v(rbl)=1.1 td=7.5n fall=1
meas tran cell_at_end find @n.xsel.xm11.nsg13_lv_nmos[ids] at=27.4n
meas tran keeper_at_end find @n.xkeeper.nsg13_lv_pmos[ids] at=27.4n

let dout_read1_min_mv = dout_read1_min * 1000
let q_after_write_mv = q_after_write * 1000
let g9_before_read_mv = g9_before_read * 1000
let rbl_min_mv = rbl_min * 1000
echo "dout_read1_min_mv = $&dout_read1_min_mv"
echo "q_after_write_mv = $&q_after_write_mv"
echo "g9_before_read_mv = $&g9_before_read_mv"
echo "rbl_min_mv = $&rbl_min_mv"
let t_rbl100_ps = t_rbl100 * 1e12
echo "t_rbl100_ps = $&t_rbl100_ps"
let t_dout_ps = t_dout * 1e12
echo "t_dout_ps = $&t_dout_ps"
let rbl_at_sense_mv = rbl_at_sense * 1000
echo "rbl_at_sense_mv = $&rbl_at_sense_mv"
let cell_at_1v1_na = cell_at_1v1 * 1e9
let keeper_at_1v1_na = keeper_at_1v1 * 1e9
let cell_at_end_na = cell_at_end * 1e9
let keeper_at_end_na = keeper_at_end * 1e9
echo "cell_at_1v1_na = $&cell_at_1v1_na"
echo "keeper_at_1v1_na = $&keeper_at_1v1_na"
echo "cell_at_end_na = $&cell_at_end_na"
echo "keeper_at_end_na = $&keeper_at_end_na"

* READ-PATH DRAWS
let m7_delvto_mv = @n.xsel.xm7.nsg13_lv_nmos[delvto] * 1000
let m8_delvto_mv = @n.xsel.xm8.nsg13_lv_nmos[delvto] * 1000
let m9_delvto_mv = @n.xsel.xm9.nsg13_lv_nmos[delvto] * 1000
let m10_delvto_mv = @n.xsel.xm10.nsg13_lv_nmos[delvto] * 1000
let m11_delvto_mv = @n.xsel.xm11.nsg13_lv_nmos[delvto] * 1000
let keeper_delvto_mv = @n.xkeeper.nsg13_lv_pmos[delvto] * 1000
let sense_n_delvto_mv = @n.xsense_n.nsg13_lv_nmos[delvto] * 1000
echo "m7_delvto_mv = $&m7_delvto_mv"
echo "m8_delvto_mv = $&m8_delvto_mv"
echo "m9_delvto_mv = $&m9_delvto_mv"
echo "m10_delvto_mv = $&m10_delvto_mv"
echo "m11_delvto_mv = $&m11_delvto_mv"
echo "keeper_delvto_mv = $&keeper_delvto_mv"
echo "sense_n_delvto_mv = $&sense_n_delvto_mv"
echo "done = 1"
.endc

.end
