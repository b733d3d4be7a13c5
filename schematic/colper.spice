* colper: column periphery of the 8x8 tile: write driver, RBL precharge and single-ended sense

.subckt colper DIN DOUT PRE_N BL BLB RBL VDD VSS

* WRITE DRIVER
* BLB = not DIN, then BL = not BLB, held for the whole time
XMwb_p BLB DIN VDD VDD sg13_lv_pmos w=${DRIVER_P}u l=${LENGTH}u ng=1
XMwb_n BLB DIN VSS VSS sg13_lv_nmos w=${DRIVER_N}u l=${LENGTH}u ng=1
XMw_p BL BLB VDD VDD sg13_lv_pmos w=${DRIVER_P}u l=${LENGTH}u ng=1
XMw_n BL BLB VSS VSS sg13_lv_nmos w=${DRIVER_N}u l=${LENGTH}u ng=1

* PRECHARGE
XMpre RBL PRE_N VDD VDD sg13_lv_pmos w=${PRECHARGE}u l=${LENGTH}u ng=1

* SENSE
* A skewed inverter on RBL drives SENSE, which gates the long, narrow keeper and the output inverter, so
* DOUT equals the stored Q and the load on DOUT never sits on the keeper (DR4).
XMs_p SENSE RBL VDD VDD sg13_lv_pmos w=${SENSE_P}u l=${LENGTH}u ng=1
XMs_n SENSE RBL VSS VSS sg13_lv_nmos w=${SENSE_N}u l=${LENGTH}u ng=1
XMkeep RBL SENSE VDD VDD sg13_lv_pmos w=${KEEPER_W}u l=${KEEPER_L}u ng=1
XMo_p DOUT SENSE VDD VDD sg13_lv_pmos w=${OUT_P}u l=${LENGTH}u ng=1
XMo_n DOUT SENSE VSS VSS sg13_lv_nmos w=${OUT_N}u l=${LENGTH}u ng=1

.ends colper
