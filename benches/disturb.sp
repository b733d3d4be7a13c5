disturb: read after a rewrite, with G8 and G9 left from the previous read

* CELLS
* Xdut reads 0, is written to 1 and reads 1. Xmir shares the row and runs the
* mirror sequence on bitlines of its own.
Xdut WL BL BLB RWL RBL VDDA VSS cell11t
Xmir WL BL_MIR BLB_MIR RWL RBL_MIR VDDA VSS cell11t

* SUPPLY
Vvdd VDDA 0 {vdd}
Vvss VSS 0 0

* WORDLINES
* WL is high at time 0, so the operating point holds the first data as written.
* Each RWL pulse lasts 10 ns because the read 0 at ss_m40 takes about 8 ns to
* pull the 17 fF RBL to ground, and G8 and G9 must be left by a read that has
* finished. RWL stays low during the write.
Vwl WL 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0)
Vrwl RWL 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0)

* BITLINES
Vbl BL 0 pwl(0 0 13n 0 13.05n {vdd})
Vblb BLB 0 pwl(0 {vdd} 13n {vdd} 13.05n 0)
Vbl_mir BL_MIR 0 pwl(0 {vdd} 13n {vdd} 13.05n 0)
Vblb_mir BLB_MIR 0 pwl(0 0 13n 0 13.05n {vdd})

* READ BITLINES
* precharge pmos and 12 fF of column plus 5 fF of wire, as in the column study
Vpre_n PRE_N 0 pwl(0 0 1.5n 0 1.55n {vdd} 12.5n {vdd} 12.55n 0 17.5n 0 17.55n {vdd})
Xpre RBL PRE_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
Crbl RBL 0 17f
Xpre_mir RBL_MIR PRE_N VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
Crbl_mir RBL_MIR 0 17f

* STEP CONTROL
* The corners of this pulse train are breakpoints, so the step stays under 5 ps
* from the second RWL edge to the end of the run. With the 0.1 ns step alone,
* the dip at the start of the read came out 12 mV shallow at ss_m40.
Vgrid GRID 0 pulse(0 1 18n 5p 5p 5p 20p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n 0 0.1n
wrdata disturb.dat v(vdda) v(rwl) v(xdut.q) v(xdut.qb) v(xdut.g8) v(xdut.g9) v(rbl) v(xmir.q) v(xmir.qb) v(xmir.g8) v(xmir.g9) v(rbl_mir)
.endc

.end
