sleep: VDDA against VRET and the supply currents of arr8x8 at the DC point with SLEEP high

* G8, G9 and N of every cell float on leakage alone, so at the cold corners
* Newton's steps on them keep moving by up to 0.15 mV and seldom meet the
* default 1 uV tolerance on all 192 nodes in one iteration (3394 iterations at
* ss_m40, and none in 5000 where VDDA floats). With a vntol of 0.1 mV the
* clean tile settles in 30 to 52 iterations at every corner, and
* benches/studies/sleep_convergence.md shows the figures unchanged. On the
* clean tile a point that Newton missed fell to gmin stepping, which left
* every latch metastable, so such a miss fails sleep_data instead of passing.
.option itl1=500 vntol=1e-4

.param vret=0.6

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 {vret}
Vvss VSS 0 0

* INPUTS
* Every access has ended: WL and RWL low, precharge off. DIN holds 0xAA, so
* the bitlines of the odd columns are high.
Vsleep SLEEP 0 {vdd}
Vpre_n PRE_N 0 {vdd}
Vwl WL 0 0
Vrwl RWL 0 0
Vone ONE 0 {vdd}
Vzero ZERO 0 0

* TILE
Xdut WL WL WL WL WL WL WL WL RWL RWL RWL RWL RWL RWL RWL RWL
+ ONE ZERO ONE ZERO ONE ZERO ONE ZERO PRE_N DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ SLEEP VDD VRET VSS arr8x8

* STARTING POINT
* Without a start on the switch's gates Newton fails, and gmin stepping then
* leaves every latch at its metastable point.
.nodeset v(xdut.xsw.gh)={vdd} v(xdut.xsw.gr)=0

* The last precharge leaves every RBL high, and its keeper holds it. At
* fs_125 a column also settles with RBL low and the keeper off.
.nodeset v(xdut.rbl[0])={vdd} v(xdut.rbl[1])={vdd} v(xdut.rbl[2])={vdd} v(xdut.rbl[3])={vdd}
+ v(xdut.rbl[4])={vdd} v(xdut.rbl[5])={vdd} v(xdut.rbl[6])={vdd} v(xdut.rbl[7])={vdd}

* A checkerboard: even rows hold the DIN word (Q = 1 in the odd columns) and
* odd rows its inverse, so each column has four cells that agree with its
* bitlines and four that do not.
.nodeset v(xdut.xr0c0.q)=0 v(xdut.xr0c0.qb)={vret} v(xdut.xr0c1.q)={vret} v(xdut.xr0c1.qb)=0 v(xdut.xr0c2.q)=0 v(xdut.xr0c2.qb)={vret} v(xdut.xr0c3.q)={vret} v(xdut.xr0c3.qb)=0
+ v(xdut.xr0c4.q)=0 v(xdut.xr0c4.qb)={vret} v(xdut.xr0c5.q)={vret} v(xdut.xr0c5.qb)=0 v(xdut.xr0c6.q)=0 v(xdut.xr0c6.qb)={vret} v(xdut.xr0c7.q)={vret} v(xdut.xr0c7.qb)=0
.nodeset v(xdut.xr1c0.q)={vret} v(xdut.xr1c0.qb)=0 v(xdut.xr1c1.q)=0 v(xdut.xr1c1.qb)={vret} v(xdut.xr1c2.q)={vret} v(xdut.xr1c2.qb)=0 v(xdut.xr1c3.q)=0 v(xdut.xr1c3.qb)={vret}
+ v(xdut.xr1c4.q)={vret} v(xdut.xr1c4.qb)=0 v(xdut.xr1c5.q)=0 v(xdut.xr1c5.qb)={vret} v(xdut.xr1c6.q)={vret} v(xdut.xr1c6.qb)=0 v(xdut.xr1c7.q)=0 v(xdut.xr1c7.qb)={vret}
.nodeset v(xdut.xr2c0.q)=0 v(xdut.xr2c0.qb)={vret} v(xdut.xr2c1.q)={vret} v(xdut.xr2c1.qb)=0 v(xdut.xr2c2.q)=0 v(xdut.xr2c2.qb)={vret} v(xdut.xr2c3.q)={vret} v(xdut.xr2c3.qb)=0
+ v(xdut.xr2c4.q)=0 v(xdut.xr2c4.qb)={vret} v(xdut.xr2c5.q)={vret} v(xdut.xr2c5.qb)=0 v(xdut.xr2c6.q)=0 v(xdut.xr2c6.qb)={vret} v(xdut.xr2c7.q)={vret} v(xdut.xr2c7.qb)=0
.nodeset v(xdut.xr3c0.q)={vret} v(xdut.xr3c0.qb)=0 v(xdut.xr3c1.q)=0 v(xdut.xr3c1.qb)={vret} v(xdut.xr3c2.q)={vret} v(xdut.xr3c2.qb)=0 v(xdut.xr3c3.q)=0 v(xdut.xr3c3.qb)={vret}
+ v(xdut.xr3c4.q)={vret} v(xdut.xr3c4.qb)=0 v(xdut.xr3c5.q)=0 v(xdut.xr3c5.qb)={vret} v(xdut.xr3c6.q)={vret} v(xdut.xr3c6.qb)=0 v(xdut.xr3c7.q)=0 v(xdut.xr3c7.qb)={vret}
.nodeset v(xdut.xr4c0.q)=0 v(xdut.xr4c0.qb)={vret} v(xdut.xr4c1.q)={vret} v(xdut.xr4c1.qb)=0 v(xdut.xr4c2.q)=0 v(xdut.xr4c2.qb)={vret} v(xdut.xr4c3.q)={vret} v(xdut.xr4c3.qb)=0
+ v(xdut.xr4c4.q)=0 v(xdut.xr4c4.qb)={vret} v(xdut.xr4c5.q)={vret} v(xdut.xr4c5.qb)=0 v(xdut.xr4c6.q)=0 v(xdut.xr4c6.qb)={vret} v(xdut.xr4c7.q)={vret} v(xdut.xr4c7.qb)=0
.nodeset v(xdut.xr5c0.q)={vret} v(xdut.xr5c0.qb)=0 v(xdut.xr5c1.q)=0 v(xdut.xr5c1.qb)={vret} v(xdut.xr5c2.q)={vret} v(xdut.xr5c2.qb)=0 v(xdut.xr5c3.q)=0 v(xdut.xr5c3.qb)={vret}
+ v(xdut.xr5c4.q)={vret} v(xdut.xr5c4.qb)=0 v(xdut.xr5c5.q)=0 v(xdut.xr5c5.qb)={vret} v(xdut.xr5c6.q)={vret} v(xdut.xr5c6.qb)=0 v(xdut.xr5c7.q)=0 v(xdut.xr5c7.qb)={vret}
.nodeset v(xdut.xr6c0.q)=0 v(xdut.xr6c0.qb)={vret} v(xdut.xr6c1.q)={vret} v(xdut.xr6c1.qb)=0 v(xdut.xr6c2.q)=0 v(xdut.xr6c2.qb)={vret} v(xdut.xr6c3.q)={vret} v(xdut.xr6c3.qb)=0
+ v(xdut.xr6c4.q)=0 v(xdut.xr6c4.qb)={vret} v(xdut.xr6c5.q)={vret} v(xdut.xr6c5.qb)=0 v(xdut.xr6c6.q)=0 v(xdut.xr6c6.qb)={vret} v(xdut.xr6c7.q)={vret} v(xdut.xr6c7.qb)=0
.nodeset v(xdut.xr7c0.q)={vret} v(xdut.xr7c0.qb)=0 v(xdut.xr7c1.q)=0 v(xdut.xr7c1.qb)={vret} v(xdut.xr7c2.q)={vret} v(xdut.xr7c2.qb)=0 v(xdut.xr7c3.q)=0 v(xdut.xr7c3.qb)={vret}
+ v(xdut.xr7c4.q)={vret} v(xdut.xr7c4.qb)=0 v(xdut.xr7c5.q)=0 v(xdut.xr7c5.qb)={vret} v(xdut.xr7c6.q)={vret} v(xdut.xr7c6.qb)=0 v(xdut.xr7c7.q)=0 v(xdut.xr7c7.qb)={vret}

.control
* The transient fallback, on by default, would return the state that 10 us
* of transient leaves. A zero step turns it off, so a point that Newton, gmin
* and source stepping all miss fails the run.
optran 1 1 1 0 10u 0
op

* A failed operating point leaves no VDDA vector, and solved keeps 0.
let solved = 0
let solved = length(v(xdut.vdda))
if solved = 0
  echo sleep: no operating point
  quit 1
end

* FIGURES
* ngspice gives a source's current into its positive terminal, so a supply
* that delivers reads negative. gmin does not reach the PSP devices (1e-15 to
* 1e-9 S change no printed digit), so the floating read gates settle by their
* own leakage.
let vdda_mv = v(xdut.vdda) * 1e3
let vdda_offset_mv = abs(v(xdut.vdda) - v(vret)) * 1e3
let supplies = 0
let supplies = length(i(vvdd)) * length(i(vvret))
if supplies = 0
  echo sleep: a supply current is missing
  quit 1
end
let vdd_sleep_na = -i(vvdd) * 1e9
let vret_sleep_na = -i(vvret) * 1e9

* A supply that sinks is counted as 0, so that a path from VDD into VRET
* shows as what VDD delivers and not as the small difference of the two.
let sleep_current_na = 0
if vdd_sleep_na > 0
  let sleep_current_na = sleep_current_na + vdd_sleep_na
end
if vret_sleep_na > 0
  let sleep_current_na = sleep_current_na + vret_sleep_na
end
echo "vdda_mv = $&vdda_mv"
echo "vdda_offset_mv = $&vdda_offset_mv"
echo "sleep_current_na = $&sleep_current_na"
echo "vdd_sleep_na = $&vdd_sleep_na"
echo "vret_sleep_na = $&vret_sleep_na"

* RETENTION STATE
* A latch counts as holding its data when Q ends within a tenth of VDDA of
* the rail the pattern puts it on; one that lost it settles near half VDDA or
* on the other rail. A keeper that holds its RBL keeps DOUT high.
let level = v(xdut.vdda)
let lost = 0
foreach node xdut.xr0c0.q xdut.xr0c2.q xdut.xr0c4.q xdut.xr0c6.q
+ xdut.xr1c1.q xdut.xr1c3.q xdut.xr1c5.q xdut.xr1c7.q
+ xdut.xr2c0.q xdut.xr2c2.q xdut.xr2c4.q xdut.xr2c6.q
+ xdut.xr3c1.q xdut.xr3c3.q xdut.xr3c5.q xdut.xr3c7.q
+ xdut.xr4c0.q xdut.xr4c2.q xdut.xr4c4.q xdut.xr4c6.q
+ xdut.xr5c1.q xdut.xr5c3.q xdut.xr5c5.q xdut.xr5c7.q
+ xdut.xr6c0.q xdut.xr6c2.q xdut.xr6c4.q xdut.xr6c6.q
+ xdut.xr7c1.q xdut.xr7c3.q xdut.xr7c5.q xdut.xr7c7.q
  if v($node) > 0.1 * level
    let lost = lost + 1
  end
end
foreach node xdut.xr0c1.q xdut.xr0c3.q xdut.xr0c5.q xdut.xr0c7.q
+ xdut.xr1c0.q xdut.xr1c2.q xdut.xr1c4.q xdut.xr1c6.q
+ xdut.xr2c1.q xdut.xr2c3.q xdut.xr2c5.q xdut.xr2c7.q
+ xdut.xr3c0.q xdut.xr3c2.q xdut.xr3c4.q xdut.xr3c6.q
+ xdut.xr4c1.q xdut.xr4c3.q xdut.xr4c5.q xdut.xr4c7.q
+ xdut.xr5c0.q xdut.xr5c2.q xdut.xr5c4.q xdut.xr5c6.q
+ xdut.xr6c1.q xdut.xr6c3.q xdut.xr6c5.q xdut.xr6c7.q
+ xdut.xr7c0.q xdut.xr7c2.q xdut.xr7c4.q xdut.xr7c6.q
  if v($node) < 0.9 * level
    let lost = lost + 1
  end
end
let low = 0
foreach node dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
  if v($node) < 0.9 * v(vdd)
    let low = low + 1
  end
end
let data_errors = lost
let rbl_lost = low
echo "data_errors = $&data_errors"
echo "rbl_lost = $&rbl_lost"
.endc

.end
