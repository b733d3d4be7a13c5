* cell11t stub whose only steady path is 600 Mohm from VDDA to VSS

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
Rleak VDDA VSS 600meg

* INNER NETS
Rq Q VSS 1g
Rqb QB VSS 1g
Rn N VSS 1g
Rg8 G8 VSS 1g
Rg9 G9 VSS 1g
.ends cell11t
