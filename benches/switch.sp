switch: break-before-make of the extracted pswitch on both SLEEP edges, with each switch's threshold from a lone device

* TIMING
.param edge=50p
.param entry=2n
.param exit=22n
.param stop=32n
.param vret=0.6

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 {vret}
Vvss VSS 0 0

* SWITCH
* VDDA carries the tile's extracted VDDA capacitance, 1.3858e-13 F from
* blemra.checks.pex_compare.totals('build/extracted/arr8x8.spice', ['vdda']).
Vsleep SLEEP 0 pwl(0 0 {entry} 0 {entry + edge} {vdd} {exit} {vdd} {exit + edge} 0)
Xdut SLEEP VDD VRET VDDA VSS pswitch
Cvdda VDDA 0 138.6f

* THRESHOLD PROBES
* One header finger (HEADER = 1.0 um) and the retention switch (RETENTION =
* 2.0 um) at LENGTH = 0.13 um, as in tests/cases/sizes_periphery.json. Each
* holds the drain bias that its switch sees while both are on, and its gate
* falls from VDD to 0 over the whole run.
Vgate_header GATE_HEADER 0 pwl(0 {vdd} {stop} 0)
Vdrain_header DRAIN_HEADER VDD {-vret}
Xprobe_header DRAIN_HEADER GATE_HEADER VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Vgate_retention GATE_RETENTION 0 pwl(0 {vdd} {stop} 0)
Vdrain_retention DRAIN_RETENTION VRET 0
Xprobe_retention DRAIN_RETENTION GATE_RETENTION VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1

* STEP CONTROL
* The gates move within about 0.6 ns of each SLEEP edge. These pulse trains
* put a breakpoint every 2 ps from 50 ps before each edge to 1 ns after it,
* so that the post script times the gates to well under 1 ps.
Vgrid_entry GRID_ENTRY 0 pulse(0 1 {entry - 50p} 2p 2p 2p 8p 132)
Vgrid_exit GRID_EXIT 0 pulse(0 1 {exit - 50p} 2p 2p 2p 8p 132)

.tran 2p {stop} 0 0.1n

.control
set num_threads=1
run

* WAVEFORMS
* ngspice gives a source's current into its positive terminal; the post
* script takes magnitudes.
let sleep = v(sleep)
let gh = v(xdut.gh)
let gr = v(xdut.gr)
let vdda = v(vdda)
let vret = v(vret)
let vdd = v(vdd)
let gate_header = v(gate_header)
let gate_retention = v(gate_retention)
let drain_header = i(vdrain_header)
let drain_retention = i(vdrain_retention)
set wr_singlescale
set wr_vecnames
wrdata switch.dat sleep gh gr vdda vret vdd gate_header gate_retention drain_header drain_retention
.endc

.end
