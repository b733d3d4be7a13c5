* cell11t stand-in for the drv bench: two tanh inverters of gain stub_gain / V, each output raised by an offset
* that scales with its own bitline

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
Bq q_drive VSS V = 0.5 * v(vdda, vss) * (1 - tanh({stub_gain} * (v(qb, vss) - 0.5 * v(vdda, vss))))
+ + {stub_bl_offset} * v(bl, vss) / {vdd}
Rq q_drive q 1k
Bqb qb_drive VSS V = 0.5 * v(vdda, vss) * (1 - tanh({stub_gain} * (v(q, vss) - 0.5 * v(vdda, vss))))
+ + {stub_blb_offset} * v(blb, vss) / {vdd}
Rqb qb_drive qb 1k
.ends cell11t
