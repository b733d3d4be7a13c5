* cell11t stand-in: storage nodes and read gates as linear capacitors behind ideal switches, without a latch

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
.model switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* WRITE ACCESS
Swrite_q BL Q WL VSS switch
Swrite_qb BLB QB WL VSS switch

* READ ISOLATION
Sread_q Q G8 RWL VSS switch
Sread_qb QB G9 RWL VSS switch

* NODES
* The bleed resistors give G8 and G9 a DC path, and take 1 ms to discharge 1 fF.
Cq Q VSS {cq}
Cqb QB VSS {cqb}
Cg8 G8 VSS {cg8}
Cg9 G9 VSS {cg9}
Rbleed_g8 G8 VSS 1T
Rbleed_g9 G9 VSS 1T

.ends cell11t
