pattern: background write, 16 write and read cycles on rows 0 and 7, a 0.6 V retention interval and every row read back

* Typed out by benches/pattern_deck.py from its schedule; edit that script, not this deck.

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vvss VSS 0 0

* THRESHOLD PROBES
* One header finger (HEADER = 1.0 um) and the retention switch (RETENTION = 2.0 um) of
* tests/cases/sizes_periphery.json, each alone with its source and well on VDD and 0.6 V across it, as
* when both switches conduct. Their gates fall from VDD to 0 before the sleep, while the step is short.
Xprobe_h PROBE_HD PROBE_G VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xprobe_r PROBE_RD PROBE_G VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
Vprobe_g PROBE_G 0 pwl(0 {vdd} 170.4n 0)
Vprobe_hd PROBE_HD 0 {vdd - 0.6}
Vprobe_rd PROBE_RD 0 0.6

* INPUTS
Vsleep SLEEP 0 pwl(0n 0 170.4n 0 170.45n {vdd} 1185.4n {vdd} 1185.45n 0)
Vpre_n PRE_N 0 pwl(0n 0 20.3n 0 20.35n {vdd} 25.5n {vdd} 25.55n 0 29.7n 0 29.75n {vdd} 34.9n {vdd} 34.95n 0 39.1n 0 39.15n {vdd} 44.3n {vdd} 44.35n 0 48.5n 0 48.55n {vdd} 53.7n {vdd} 53.75n 0 57.9n 0 57.95n {vdd} 63.1n {vdd} 63.15n 0 67.3n 0 67.35n {vdd} 72.5n {vdd} 72.55n 0 76.7n 0 76.75n {vdd} 81.9n {vdd} 81.95n 0 86.1n 0 86.15n {vdd} 91.3n {vdd} 91.35n 0 95.5n 0 95.55n {vdd} 100.7n {vdd} 100.75n 0 104.9n 0 104.95n {vdd} 110.1n {vdd} 110.15n 0 114.3n 0 114.35n {vdd} 119.5n {vdd} 119.55n 0 123.7n 0 123.75n {vdd} 128.9n {vdd} 128.95n 0 133.1n 0 133.15n {vdd} 138.3n {vdd} 138.35n 0 142.5n 0 142.55n {vdd} 147.7n {vdd} 147.75n 0 151.9n 0 151.95n {vdd} 157.1n {vdd} 157.15n 0 161.3n 0 161.35n {vdd} 166.5n {vdd} 166.55n 0 169.9n 0 169.95n {vdd} 1187.425n {vdd} 1187.475n 0 1188.225n 0 1188.275n {vdd} 1193.425n {vdd} 1193.475n 0 1195.625n 0 1195.675n {vdd} 1200.825n {vdd} 1200.875n 0 1203.025n 0 1203.075n {vdd} 1208.225n {vdd} 1208.275n 0 1210.425n 0 1210.475n {vdd} 1215.625n {vdd} 1215.675n 0 1217.825n 0 1217.875n {vdd} 1223.025n {vdd} 1223.075n 0 1225.225n 0 1225.275n {vdd} 1230.425n {vdd} 1230.475n 0 1232.625n 0 1232.675n {vdd} 1237.825n {vdd} 1237.875n 0 1240.025n 0 1240.075n {vdd} 1245.225n {vdd} 1245.275n 0)
Vwl0 WL0 0 pwl(0n 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 18n 0 18.05n {vdd} 19n {vdd} 19.05n 0 36.8n 0 36.85n {vdd} 37.8n {vdd} 37.85n 0 55.6n 0 55.65n {vdd} 56.6n {vdd} 56.65n 0 74.4n 0 74.45n {vdd} 75.4n {vdd} 75.45n 0 93.2n 0 93.25n {vdd} 94.2n {vdd} 94.25n 0 112n 0 112.05n {vdd} 113n {vdd} 113.05n 0 130.8n 0 130.85n {vdd} 131.8n {vdd} 131.85n 0 149.6n 0 149.65n {vdd} 150.6n {vdd} 150.65n 0 168.4n 0 168.45n {vdd} 169.4n {vdd} 169.45n 0)
Vwl1 WL1 0 pwl(0n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0)
Vwl2 WL2 0 pwl(0n 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0)
Vwl3 WL3 0 pwl(0n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0)
Vwl4 WL4 0 pwl(0n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0)
Vwl5 WL5 0 pwl(0n 0 12n 0 12.05n {vdd} 13n {vdd} 13.05n 0)
Vwl6 WL6 0 pwl(0n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0)
Vwl7 WL7 0 pwl(0n 0 16n 0 16.05n {vdd} 17n {vdd} 17.05n 0 27.4n 0 27.45n {vdd} 28.4n {vdd} 28.45n 0 46.2n 0 46.25n {vdd} 47.2n {vdd} 47.25n 0 65n 0 65.05n {vdd} 66n {vdd} 66.05n 0 83.8n 0 83.85n {vdd} 84.8n {vdd} 84.85n 0 102.6n 0 102.65n {vdd} 103.6n {vdd} 103.65n 0 121.4n 0 121.45n {vdd} 122.4n {vdd} 122.45n 0 140.2n 0 140.25n {vdd} 141.2n {vdd} 141.25n 0 159n 0 159.05n {vdd} 160n {vdd} 160.05n 0)
Vrwl0 RWL0 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 20.4n 0 20.45n {vdd} 25.4n {vdd} 25.45n 0 39.2n 0 39.25n {vdd} 44.2n {vdd} 44.25n 0 58n 0 58.05n {vdd} 63n {vdd} 63.05n 0 76.8n 0 76.85n {vdd} 81.8n {vdd} 81.85n 0 95.6n 0 95.65n {vdd} 100.6n {vdd} 100.65n 0 114.4n 0 114.45n {vdd} 119.4n {vdd} 119.45n 0 133.2n 0 133.25n {vdd} 138.2n {vdd} 138.25n 0 152n 0 152.05n {vdd} 157n {vdd} 157.05n 0 1188.325n 0 1188.375n {vdd} 1193.325n {vdd} 1193.375n 0)
Vrwl1 RWL1 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1195.725n 0 1195.775n {vdd} 1200.725n {vdd} 1200.775n 0)
Vrwl2 RWL2 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1203.125n 0 1203.175n {vdd} 1208.125n {vdd} 1208.175n 0)
Vrwl3 RWL3 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1210.525n 0 1210.575n {vdd} 1215.525n {vdd} 1215.575n 0)
Vrwl4 RWL4 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1217.925n 0 1217.975n {vdd} 1222.925n {vdd} 1222.975n 0)
Vrwl5 RWL5 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1225.325n 0 1225.375n {vdd} 1230.325n {vdd} 1230.375n 0)
Vrwl6 RWL6 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 1232.725n 0 1232.775n {vdd} 1237.725n {vdd} 1237.775n 0)
Vrwl7 RWL7 0 pwl(0n {vdd} 1n {vdd} 1.05n 0 29.8n 0 29.85n {vdd} 34.8n {vdd} 34.85n 0 48.6n 0 48.65n {vdd} 53.6n {vdd} 53.65n 0 67.4n 0 67.45n {vdd} 72.4n {vdd} 72.45n 0 86.2n 0 86.25n {vdd} 91.2n {vdd} 91.25n 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0 123.8n 0 123.85n {vdd} 128.8n {vdd} 128.85n 0 142.6n 0 142.65n {vdd} 147.6n {vdd} 147.65n 0 161.4n 0 161.45n {vdd} 166.4n {vdd} 166.45n 0 1240.125n 0 1240.175n {vdd} 1245.125n {vdd} 1245.175n 0)
Vdin0 DIN0 0 pwl(0n {vdd} 3.5n {vdd} 3.55n 0 9.5n 0 9.55n {vdd} 15.5n {vdd} 15.55n 0 17.5n 0 17.55n {vdd} 36.3n {vdd} 36.35n 0 55.1n 0 55.15n {vdd} 73.9n {vdd} 73.95n 0 92.7n 0 92.75n {vdd} 111.5n {vdd} 111.55n 0 139.7n 0 139.75n {vdd} 158.5n {vdd} 158.55n 0)
Vdin1 DIN1 0 pwl(0n {vdd} 3.5n {vdd} 3.55n 0 5.5n 0 5.55n {vdd} 11.5n {vdd} 11.55n 0 36.3n 0 36.35n {vdd} 73.9n {vdd} 73.95n 0 92.7n 0 92.75n {vdd} 102.1n {vdd} 102.15n 0 120.9n 0 120.95n {vdd} 139.7n {vdd} 139.75n 0 149.1n 0 149.15n {vdd} 158.5n {vdd} 158.55n 0)
Vdin2 DIN2 0 pwl(0n {vdd} 5.5n {vdd} 5.55n 0 7.5n 0 7.55n {vdd} 9.5n {vdd} 9.55n 0 13.5n 0 13.55n {vdd} 15.5n {vdd} 15.55n 0 17.5n 0 17.55n {vdd} 36.3n {vdd} 36.35n 0 73.9n 0 73.95n {vdd} 102.1n {vdd} 102.15n 0 120.9n 0 120.95n {vdd} 139.7n {vdd} 139.75n 0 149.1n 0 149.15n {vdd} 158.5n {vdd} 158.55n 0)
Vdin3 DIN3 0 pwl(0n {vdd} 7.5n {vdd} 7.55n 0 11.5n 0 11.55n {vdd} 13.5n {vdd} 13.55n 0 36.3n 0 36.35n {vdd} 55.1n {vdd} 55.15n 0 73.9n 0 73.95n {vdd} 111.5n {vdd} 111.55n 0 139.7n 0 139.75n {vdd} 158.5n {vdd} 158.55n 0)
Vdin4 DIN4 0 pwl(0n 0 3.5n 0 3.55n {vdd} 9.5n {vdd} 9.55n 0 15.5n 0 15.55n {vdd} 26.9n {vdd} 26.95n 0 45.7n 0 45.75n {vdd} 64.5n {vdd} 64.55n 0 83.3n 0 83.35n {vdd} 92.7n {vdd} 92.75n 0 102.1n 0 102.15n {vdd} 120.9n {vdd} 120.95n 0 130.3n 0 130.35n {vdd} 139.7n {vdd} 139.75n 0 149.1n 0 149.15n {vdd} 158.5n {vdd} 158.55n 0)
Vdin5 DIN5 0 pwl(0n 0 3.5n 0 3.55n {vdd} 5.5n {vdd} 5.55n 0 11.5n 0 11.55n {vdd} 17.5n {vdd} 17.55n 0 26.9n 0 26.95n {vdd} 45.7n {vdd} 45.75n 0 55.1n 0 55.15n {vdd} 64.5n {vdd} 64.55n 0 83.3n 0 83.35n {vdd} 92.7n {vdd} 92.75n 0 111.5n 0 111.55n {vdd} 130.3n {vdd} 130.35n 0 139.7n 0 139.75n {vdd} 158.5n {vdd} 158.55n 0)
Vdin6 DIN6 0 pwl(0n 0 5.5n 0 5.55n {vdd} 7.5n {vdd} 7.55n 0 9.5n 0 9.55n {vdd} 13.5n {vdd} 13.55n 0 15.5n 0 15.55n {vdd} 26.9n {vdd} 26.95n 0 45.7n 0 45.75n {vdd} 55.1n {vdd} 55.15n 0 64.5n 0 64.55n {vdd} 83.3n {vdd} 83.35n 0 111.5n 0 111.55n {vdd} 130.3n {vdd} 130.35n 0 139.7n 0 139.75n {vdd} 158.5n {vdd} 158.55n 0)
Vdin7 DIN7 0 pwl(0n 0 7.5n 0 7.55n {vdd} 11.5n {vdd} 11.55n 0 13.5n 0 13.55n {vdd} 17.5n {vdd} 17.55n 0 26.9n 0 26.95n {vdd} 45.7n {vdd} 45.75n 0 64.5n 0 64.55n {vdd} 83.3n {vdd} 83.35n 0 102.1n 0 102.15n {vdd} 120.9n {vdd} 120.95n 0 130.3n 0 130.35n {vdd} 139.7n {vdd} 139.75n 0 149.1n 0 149.15n {vdd} 158.5n {vdd} 158.55n 0)

* TILE
* 5 fF on each DOUT stands for the user's input.
Xdut WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 PRE_N
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SLEEP VDD VRET VSS arr8x8
Cdout0 DOUT0 0 5f
Cdout1 DOUT1 0 5f
Cdout2 DOUT2 0 5f
Cdout3 DOUT3 0 5f
Cdout4 DOUT4 0 5f
Cdout5 DOUT5 0 5f
Cdout6 DOUT6 0 5f
Cdout7 DOUT7 0 5f

* STARTING POINT
.nodeset v(xdut.xr0c0.qb)={vdd} v(xdut.xr0c0.q)=0 v(xdut.xr0c1.qb)={vdd} v(xdut.xr0c1.q)=0 v(xdut.xr0c2.qb)={vdd} v(xdut.xr0c2.q)=0 v(xdut.xr0c3.qb)={vdd} v(xdut.xr0c3.q)=0
+ v(xdut.xr0c4.q)={vdd} v(xdut.xr0c4.qb)=0 v(xdut.xr0c5.q)={vdd} v(xdut.xr0c5.qb)=0 v(xdut.xr0c6.q)={vdd} v(xdut.xr0c6.qb)=0 v(xdut.xr0c7.q)={vdd} v(xdut.xr0c7.qb)=0
.nodeset v(xdut.xr1c0.q)={vdd} v(xdut.xr1c0.qb)=0 v(xdut.xr1c1.q)={vdd} v(xdut.xr1c1.qb)=0 v(xdut.xr1c2.qb)={vdd} v(xdut.xr1c2.q)=0 v(xdut.xr1c3.qb)={vdd} v(xdut.xr1c3.q)=0
+ v(xdut.xr1c4.qb)={vdd} v(xdut.xr1c4.q)=0 v(xdut.xr1c5.qb)={vdd} v(xdut.xr1c5.q)=0 v(xdut.xr1c6.q)={vdd} v(xdut.xr1c6.qb)=0 v(xdut.xr1c7.q)={vdd} v(xdut.xr1c7.qb)=0
.nodeset v(xdut.xr2c0.q)={vdd} v(xdut.xr2c0.qb)=0 v(xdut.xr2c1.qb)={vdd} v(xdut.xr2c1.q)=0 v(xdut.xr2c2.q)={vdd} v(xdut.xr2c2.qb)=0 v(xdut.xr2c3.qb)={vdd} v(xdut.xr2c3.q)=0
+ v(xdut.xr2c4.qb)={vdd} v(xdut.xr2c4.q)=0 v(xdut.xr2c5.q)={vdd} v(xdut.xr2c5.qb)=0 v(xdut.xr2c6.qb)={vdd} v(xdut.xr2c6.q)=0 v(xdut.xr2c7.q)={vdd} v(xdut.xr2c7.qb)=0
.nodeset v(xdut.xr3c0.q)={vdd} v(xdut.xr3c0.qb)=0 v(xdut.xr3c1.qb)={vdd} v(xdut.xr3c1.q)=0 v(xdut.xr3c2.qb)={vdd} v(xdut.xr3c2.q)=0 v(xdut.xr3c3.q)={vdd} v(xdut.xr3c3.qb)=0
+ v(xdut.xr3c4.qb)={vdd} v(xdut.xr3c4.q)=0 v(xdut.xr3c5.q)={vdd} v(xdut.xr3c5.qb)=0 v(xdut.xr3c6.q)={vdd} v(xdut.xr3c6.qb)=0 v(xdut.xr3c7.qb)={vdd} v(xdut.xr3c7.q)=0
.nodeset v(xdut.xr4c0.qb)={vdd} v(xdut.xr4c0.q)=0 v(xdut.xr4c1.qb)={vdd} v(xdut.xr4c1.q)=0 v(xdut.xr4c2.q)={vdd} v(xdut.xr4c2.qb)=0 v(xdut.xr4c3.q)={vdd} v(xdut.xr4c3.qb)=0
+ v(xdut.xr4c4.q)={vdd} v(xdut.xr4c4.qb)=0 v(xdut.xr4c5.q)={vdd} v(xdut.xr4c5.qb)=0 v(xdut.xr4c6.qb)={vdd} v(xdut.xr4c6.q)=0 v(xdut.xr4c7.qb)={vdd} v(xdut.xr4c7.q)=0
.nodeset v(xdut.xr5c0.qb)={vdd} v(xdut.xr5c0.q)=0 v(xdut.xr5c1.q)={vdd} v(xdut.xr5c1.qb)=0 v(xdut.xr5c2.q)={vdd} v(xdut.xr5c2.qb)=0 v(xdut.xr5c3.qb)={vdd} v(xdut.xr5c3.q)=0
+ v(xdut.xr5c4.q)={vdd} v(xdut.xr5c4.qb)=0 v(xdut.xr5c5.qb)={vdd} v(xdut.xr5c5.q)=0 v(xdut.xr5c6.qb)={vdd} v(xdut.xr5c6.q)=0 v(xdut.xr5c7.q)={vdd} v(xdut.xr5c7.qb)=0
.nodeset v(xdut.xr6c0.qb)={vdd} v(xdut.xr6c0.q)=0 v(xdut.xr6c1.q)={vdd} v(xdut.xr6c1.qb)=0 v(xdut.xr6c2.qb)={vdd} v(xdut.xr6c2.q)=0 v(xdut.xr6c3.q)={vdd} v(xdut.xr6c3.qb)=0
+ v(xdut.xr6c4.q)={vdd} v(xdut.xr6c4.qb)=0 v(xdut.xr6c5.qb)={vdd} v(xdut.xr6c5.q)=0 v(xdut.xr6c6.q)={vdd} v(xdut.xr6c6.qb)=0 v(xdut.xr6c7.qb)={vdd} v(xdut.xr6c7.q)=0
.nodeset v(xdut.xr7c0.q)={vdd} v(xdut.xr7c0.qb)=0 v(xdut.xr7c1.q)={vdd} v(xdut.xr7c1.qb)=0 v(xdut.xr7c2.q)={vdd} v(xdut.xr7c2.qb)=0 v(xdut.xr7c3.q)={vdd} v(xdut.xr7c3.qb)=0
+ v(xdut.xr7c4.qb)={vdd} v(xdut.xr7c4.q)=0 v(xdut.xr7c5.qb)={vdd} v(xdut.xr7c5.q)=0 v(xdut.xr7c6.qb)={vdd} v(xdut.xr7c6.q)=0 v(xdut.xr7c7.qb)={vdd} v(xdut.xr7c7.q)=0

.tran 10p 1246.625n 0 {max_step}
.param max_step=10n

.control
set num_threads=1
run

* WAVEFORMS
* ngspice gives a source's current into its positive terminal, so current that VRET sinks reads
* positive in ivret, and a probe's drain current reads positive.
let vdda = v(xdut.vdda)
let gh = v(xdut.xsw.gh)
let gr = v(xdut.xsw.gr)
let ivret = i(vvret)
let probe_h = i(vprobe_hd)
let probe_r = i(vprobe_rd)
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(sleep) v(pre_n) v(vdd) v(vret) v(probe_g) vdda gh gr ivret probe_h probe_r
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.endc

.end
