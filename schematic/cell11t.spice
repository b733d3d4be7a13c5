* cell11t: decoupled-read 11T SRAM bitcell

.subckt cell11t WL BL BLB RWL RBL VDDA VSS

* WRITE LATCH
XM1 Q QB VDDA VDDA sg13_lv_pmos w=${M1_M3}u l=${LENGTH}u ng=1
XM3 QB Q VDDA VDDA sg13_lv_pmos w=${M1_M3}u l=${LENGTH}u ng=1
XM2 Q QB VSS VSS sg13_lv_nmos w=${M2_M4}u l=${LENGTH}u ng=1
XM4 QB Q VSS VSS sg13_lv_nmos w=${M2_M4}u l=${LENGTH}u ng=1
XM5 BL WL Q VSS sg13_lv_nmos w=${M5_M6}u l=${LENGTH}u ng=1
XM6 BLB WL QB VSS sg13_lv_nmos w=${M5_M6}u l=${LENGTH}u ng=1

* READ PORT
XM7 Q RWL G8 VSS sg13_lv_nmos w=${M7}u l=${LENGTH}u ng=1
XM10 QB RWL G9 VSS sg13_lv_nmos w=${M10}u l=${LENGTH}u ng=1
XM8 VDDA G8 N VSS sg13_lv_nmos w=${M8}u l=${LENGTH}u ng=1
XM9 N G9 VSS VSS sg13_lv_nmos w=${M9}u l=${LENGTH}u ng=1
XM11 RBL RWL N VSS sg13_lv_nmos w=${M11}u l=${LENGTH}u ng=1

.ends cell11t
