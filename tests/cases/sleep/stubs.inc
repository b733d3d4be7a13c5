* The latches follow the checkerboard of benches/sleep.sp, except the one at (odd_row, odd_col), whose Q
* sits at odd_level times VDDA. DOUT[3] sits at dout_level times VDD and every other DOUT at VDD. Each RBL
* hangs on VDD and carries nothing.
.subckt latch_stub VDDA VSS row=0 col=0
.param stored = {row + col - 2 * floor((row + col) / 2)}
.param level = {row == odd_row && col == odd_col ? odd_level : stored}
Eq Q VSS VDDA VSS {level}
Eqb QB VSS VDDA VSS {1 - level}
.ends latch_stub

* only the nets that the bench starts from
.subckt gates_stub VSS
Rgh GH VSS 1g
Rgr GR VSS 1g
.ends gates_stub
