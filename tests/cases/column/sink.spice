* cell11t stand-in: a stored bit behind an ideal write switch, and a read port that sinks a set current from RBL

.subckt cell11t WL BL BLB RWL RBL VDDA VSS
.model switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* STORED BIT
Swrite BL Q WL VSS switch
Cq Q VSS 10f
Rbleed Q VSS 1T

* READ GATE
* The gate is RWL or its copy delayed by late through a matched line, so the port stays on for late
* after RWL falls.
Tlate RWL VSS RWL_LATE VSS z0=1k td={late}
Rlate RWL_LATE VSS 1k

* READ PORT
* The port sinks isink times sink_q0 or sink_q1, by the stored bit, while the gate is high. It turns
* on and off over the middle tenth of the supply, centred on half supply, so that it takes the same
* charge as a step at the crossing. Under 0.1 V on RBL the current fades, so that a long read leaves RBL
* near ground rather than driving it negative. Braces in a B line are dropped, not evaluated, so each
* expression of parameters stands in parentheses.
Bsink RBL VSS i = ({isink}) * (v(Q, VSS) > ({vdd / 2}) ? ({sink_q1}) : ({sink_q0}))
+ * min(1, max(0, (max(v(RWL, VSS), v(RWL_LATE, VSS)) - ({vdd / 2})) / ({vdd / 10}) + 0.5))
+ * min(1, max(0, v(RBL, VSS)) / 0.1)
Crbl RBL VSS {crbl_cell}
.ends cell11t
