pieces: the cells, a colper, one header finger and the supply switch of arr8x8, each alone at the bias of benches/sleep.sp

* The runner sets vdda_level (the tile's VDDA), w_header and l_header.

* CELLS
* One cell for each stored value and DIN level. RBL is held at VDD, as its keeper holds it in the tile.
.subckt cell_bias VSS din=0
Xcell WL BL BLB RWL RBL VDDA VSS cell11t
Vvdda VDDA 0 {vdda_level}
Vbl BL 0 {din * vdd}
Vblb BLB 0 {(1 - din) * vdd}
Vrbl RBL 0 {vdd}
Vwl WL 0 0
Vrwl RWL 0 0
.ends cell_bias

Xq0_din0 VSS cell_bias din=0
Xq1_din0 VSS cell_bias din=0
Xq0_din1 VSS cell_bias din=1
Xq1_din1 VSS cell_bias din=1
.nodeset v(xq0_din0.xcell.q)=0 v(xq0_din0.xcell.qb)={vdda_level} v(xq1_din0.xcell.q)={vdda_level} v(xq1_din0.xcell.qb)=0
.nodeset v(xq0_din1.xcell.q)=0 v(xq0_din1.xcell.qb)={vdda_level} v(xq1_din1.xcell.q)={vdda_level} v(xq1_din1.xcell.qb)=0

* COLUMN PERIPHERY
* Precharge off and the bitlines unloaded.
.subckt colper_bias VSS din=0
Xcolper DIN DOUT PRE_N BL BLB RBL VDD VSS colper
Vvdd VDD 0 {vdd}
Vdin DIN 0 {din * vdd}
Vpre_n PRE_N 0 {vdd}
.ends colper_bias

Xcolper_din0 VSS colper_bias din=0
Xcolper_din1 VSS colper_bias din=1

* HEADER FINGER
* Off, with its gate at VDD, and its drain on the tile's VDDA.
XMfinger VDDA_FINGER VDD_FINGER VDD_FINGER VDD_FINGER sg13_lv_pmos w={w_header} l={l_header} ng=1
Vvdd_finger VDD_FINGER 0 {vdd}
Vvdda_finger VDDA_FINGER 0 {vdda_level}

* SUPPLY SWITCH
* VRET is tied to VDDA, so the retention switch carries nothing and VDD feeds the header and the switch's gates.
Xswitch SLEEP VDD_SWITCH VDDA_SWITCH VDDA_SWITCH VSS pswitch
Vvdd_switch VDD_SWITCH 0 {vdd}
Vvdda_switch VDDA_SWITCH 0 {vdda_level}
Vsleep SLEEP 0 {vdd}
.nodeset v(xswitch.gh)={vdd} v(xswitch.gr)=0

Vvss VSS 0 0

.control
optran 1 1 1 0 10u 0
op

* Every current is printed as delivered by its source, in nA.
foreach case q0_din0 q1_din0 q0_din1 q1_din1
  foreach source vdda bl blb rbl
    let delivered = -i(v.x{$case}.v{$source}) * 1e9
    echo "cell_{$case}_{$source}_na = $&delivered"
  end
  let q = v(x{$case}.xcell.q) * 1e3
  echo "cell_{$case}_q_mv = $&q"
end
foreach din 0 1
  let delivered = -i(v.xcolper_din{$din}.vvdd) * 1e9
  echo "colper_din{$din}_vdd_na = $&delivered"
end
let delivered = -i(vvdd_finger) * 1e9
echo "finger_na = $&delivered"
let delivered = -i(vvdd_switch) * 1e9
echo "switch_vdd_na = $&delivered"
.endc

.end
