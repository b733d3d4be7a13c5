* cell11t stub that keeps a written Q and a read G9 on capacitors

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
.model stub_switch sw vt=0.6 vh=0.1 ron=1 roff=1e15

* WRITE AND READ
Swrite BL Q WL VSS stub_switch
Cq Q VSS 1p
Sread VDDA G9 RWL VSS stub_switch
Cg9 G9 VSS 1p
Rg9 G9 VSS 10t

* HOLD PATHS
* A high Q adds r_one from VDDA, and a high G9 adds r_read from RBL.
Rvdda VDDA VSS 600meg
Sone VDDA high_q Q VSS stub_switch
Rone high_q VSS {r_one}
Sg9 RBL high_g9 G9 VSS stub_switch
Rread high_g9 VSS {r_read}

* UNUSED INNER NETS
Rqb QB VSS 1g
Rn N VSS 1g
Rg8 G8 VSS 1g
.ends cell11t
