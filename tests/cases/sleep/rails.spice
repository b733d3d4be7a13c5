* arr8x8 stand-in: VDDA a set gap from VRET, a load on VDDA, a load on VDD, a leaking header and a current
* pushed back into VDD

.include stubs.inc

.subckt arr8x8 WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] RWL[7] RWL[6] RWL[5] RWL[4] RWL[3] RWL[2] RWL[1] RWL[0]
+ DIN[7] DIN[6] DIN[5] DIN[4] DIN[3] DIN[2] DIN[1] DIN[0] PRE_N DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0]
+ SLEEP VDD VRET VSS
.include stub_nets.inc
Vgap VDDA VRET {gap}
Rload VDDA VSS {r_load}
Rvdd VDD VSS {r_vdd}
Rheader VDD VDDA {r_header}
Iback VSS VDD {i_back}
.ends arr8x8
