* cell11t at the first sizes with M9 at 16 um and M10 at 1 um, a planted read disturb

.subckt cell11t WL BL BLB RWL RBL VDDA VSS

* WRITE LATCH
XM1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM3 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
XM2 Q QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM4 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM5 BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* READ PORT
XM7 Q RWL G8 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM10 QB RWL G9 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM8 VDDA G8 N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM9 N G9 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1
XM11 RBL RWL N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends cell11t
