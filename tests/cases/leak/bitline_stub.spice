* cell11t stub with resistors to VSS from VDDA, RBL and each bitline

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
Rvdda VDDA VSS 600meg
Rrbl RBL VSS 4.8g
Rbl BL VSS {r_bl}
Rblb BLB VSS {r_blb}

* INNER NETS
Rq Q VSS 1g
Rqb QB VSS 1g
Rn N VSS 1g
Rg8 G8 VSS 1g
Rg9 G9 VSS 1g
.ends cell11t
