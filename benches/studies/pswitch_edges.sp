pswitch_edges: GH and GR at both SLEEP edges, and VDDA in retention and after the wake

Xdut SLEEP VDD VRET VDDA VSS pswitch

* SUPPLIES AND LOAD
* The array stands in as 150 fF and 2 MOhm on VDDA.
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vvss VSS 0 0
Vsleep SLEEP 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Cload VDDA 0 150f
Rload VDDA 0 2meg

.control
set num_threads=1
tran 1p 24n 0 5p

* ENTRY: the header's gate rises, then the retention gate falls
meas tran gh_entry when v(xdut.gh)=0.6 rise=1
meas tran gr_entry when v(xdut.gr)=0.6 fall=1
* EXIT: the retention gate rises, then the header's gate falls
meas tran gr_exit when v(xdut.gr)=0.6 rise=1
meas tran gh_exit when v(xdut.gh)=0.6 fall=1
meas tran vdda_sleep find v(vdda) at=11n
meas tran vdda_wake find v(vdda) at=24n

let gh_entry_ps = gh_entry * 1e12
let gr_entry_ps = gr_entry * 1e12
let entry_gap_ps = (gr_entry - gh_entry) * 1e12
let gr_exit_ps = gr_exit * 1e12
let gh_exit_ps = gh_exit * 1e12
let exit_gap_ps = (gh_exit - gr_exit) * 1e12
let vdda_11ns_mv = vdda_sleep * 1000
let vdda_24ns_mv = vdda_wake * 1000
echo "gh_entry_ps = $&gh_entry_ps"
echo "gr_entry_ps = $&gr_entry_ps"
echo "entry_gap_ps = $&entry_gap_ps"
echo "gr_exit_ps = $&gr_exit_ps"
echo "gh_exit_ps = $&gh_exit_ps"
echo "exit_gap_ps = $&exit_gap_ps"
echo "vdda_11ns_mv = $&vdda_11ns_mv"
echo "vdda_24ns_mv = $&vdda_24ns_mv"
.endc

.end
