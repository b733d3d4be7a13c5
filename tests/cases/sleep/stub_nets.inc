Xr0c0 VDDA VSS latch_stub row=0 col=0
Xr0c1 VDDA VSS latch_stub row=0 col=1
Xr0c2 VDDA VSS latch_stub row=0 col=2
Xr0c3 VDDA VSS latch_stub row=0 col=3
Xr0c4 VDDA VSS latch_stub row=0 col=4
Xr0c5 VDDA VSS latch_stub row=0 col=5
Xr0c6 VDDA VSS latch_stub row=0 col=6
Xr0c7 VDDA VSS latch_stub row=0 col=7
Xr1c0 VDDA VSS latch_stub row=1 col=0
Xr1c1 VDDA VSS latch_stub row=1 col=1
Xr1c2 VDDA VSS latch_stub row=1 col=2
Xr1c3 VDDA VSS latch_stub row=1 col=3
Xr1c4 VDDA VSS latch_stub row=1 col=4
Xr1c5 VDDA VSS latch_stub row=1 col=5
Xr1c6 VDDA VSS latch_stub row=1 col=6
Xr1c7 VDDA VSS latch_stub row=1 col=7
Xr2c0 VDDA VSS latch_stub row=2 col=0
Xr2c1 VDDA VSS latch_stub row=2 col=1
Xr2c2 VDDA VSS latch_stub row=2 col=2
Xr2c3 VDDA VSS latch_stub row=2 col=3
Xr2c4 VDDA VSS latch_stub row=2 col=4
Xr2c5 VDDA VSS latch_stub row=2 col=5
Xr2c6 VDDA VSS latch_stub row=2 col=6
Xr2c7 VDDA VSS latch_stub row=2 col=7
Xr3c0 VDDA VSS latch_stub row=3 col=0
Xr3c1 VDDA VSS latch_stub row=3 col=1
Xr3c2 VDDA VSS latch_stub row=3 col=2
Xr3c3 VDDA VSS latch_stub row=3 col=3
Xr3c4 VDDA VSS latch_stub row=3 col=4
Xr3c5 VDDA VSS latch_stub row=3 col=5
Xr3c6 VDDA VSS latch_stub row=3 col=6
Xr3c7 VDDA VSS latch_stub row=3 col=7
Xr4c0 VDDA VSS latch_stub row=4 col=0
Xr4c1 VDDA VSS latch_stub row=4 col=1
Xr4c2 VDDA VSS latch_stub row=4 col=2
Xr4c3 VDDA VSS latch_stub row=4 col=3
Xr4c4 VDDA VSS latch_stub row=4 col=4
Xr4c5 VDDA VSS latch_stub row=4 col=5
Xr4c6 VDDA VSS latch_stub row=4 col=6
Xr4c7 VDDA VSS latch_stub row=4 col=7
Xr5c0 VDDA VSS latch_stub row=5 col=0
Xr5c1 VDDA VSS latch_stub row=5 col=1
Xr5c2 VDDA VSS latch_stub row=5 col=2
Xr5c3 VDDA VSS latch_stub row=5 col=3
Xr5c4 VDDA VSS latch_stub row=5 col=4
Xr5c5 VDDA VSS latch_stub row=5 col=5
Xr5c6 VDDA VSS latch_stub row=5 col=6
Xr5c7 VDDA VSS latch_stub row=5 col=7
Xr6c0 VDDA VSS latch_stub row=6 col=0
Xr6c1 VDDA VSS latch_stub row=6 col=1
Xr6c2 VDDA VSS latch_stub row=6 col=2
Xr6c3 VDDA VSS latch_stub row=6 col=3
Xr6c4 VDDA VSS latch_stub row=6 col=4
Xr6c5 VDDA VSS latch_stub row=6 col=5
Xr6c6 VDDA VSS latch_stub row=6 col=6
Xr6c7 VDDA VSS latch_stub row=6 col=7
Xr7c0 VDDA VSS latch_stub row=7 col=0
Xr7c1 VDDA VSS latch_stub row=7 col=1
Xr7c2 VDDA VSS latch_stub row=7 col=2
Xr7c3 VDDA VSS latch_stub row=7 col=3
Xr7c4 VDDA VSS latch_stub row=7 col=4
Xr7c5 VDDA VSS latch_stub row=7 col=5
Xr7c6 VDDA VSS latch_stub row=7 col=6
Xr7c7 VDDA VSS latch_stub row=7 col=7
Xsw VSS gates_stub
Edout0 DOUT[0] VSS VDD VSS 1
Edout1 DOUT[1] VSS VDD VSS 1
Edout2 DOUT[2] VSS VDD VSS 1
Edout3 DOUT[3] VSS VDD VSS {dout_level}
Edout4 DOUT[4] VSS VDD VSS 1
Edout5 DOUT[5] VSS VDD VSS 1
Edout6 DOUT[6] VSS VDD VSS 1
Edout7 DOUT[7] VSS VDD VSS 1
Rrbl0 RBL[0] VDD 1g
Rrbl1 RBL[1] VDD 1g
Rrbl2 RBL[2] VDD 1g
Rrbl3 RBL[3] VDD 1g
Rrbl4 RBL[4] VDD 1g
Rrbl5 RBL[5] VDD 1g
Rrbl6 RBL[6] VDD 1g
Rrbl7 RBL[7] VDD 1g
