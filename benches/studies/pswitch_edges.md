# pswitch edge study

pswitch_edges.sp drives one pswitch with VDD at 1.2 V and VRET at 0.6 V, and loads VDDA with 150 fF and 2 MOhm to ground in place of the array. SLEEP rises at 2 ns and falls at 12 ns, each edge taking 50 ps. The deck prints the time at which GH (the header's gate) and GR (the retention switch's gate) cross 0.6 V on each edge, the gap between the two, and VDDA at 11 ns and 24 ns. On entry GH must rise before GR falls, and on exit GR must rise before GH falls. The study is not part of CI.

## Method

```
make layouts
signoff extract signoff/sram11t.toml pswitch
.venv/bin/python benches/studies/pswitch_edges.py
```

The script runs the deck on the extracted netlist (build/extracted/pswitch.spice) and on the schematic netlist (build/spice/pswitch.spice) at tt_27, ss_m40 and ff_125, through blemra/spice.py with one ngspice thread per run. Run folders go under /tmp/blemra-studies/pswitch_edges.

## Results

Times are in ps from the start of the run, so SLEEP crosses 0.6 V at 2025 ps and 12025 ps.

| netlist | corner | GH rises | GR falls | entry gap | GR rises | GH falls | exit gap | VDDA at 11 ns (mV) | VDDA at 24 ns (mV) |
|---|---|---|---|---|---|---|---|---|---|
| extracted | tt_27 | 2179.2 | 2417.7 | 238.5 | 12086.5 | 12348.3 | 261.8 | 598.6 | 1199.9 |
| extracted | ss_m40 | 2209.9 | 2508.6 | 298.7 | 12096.0 | 12421.3 | 325.3 | 598.0 | 1199.8 |
| extracted | ff_125 | 2155.4 | 2347.9 | 192.4 | 12075.4 | 12288.6 | 213.2 | 599.4 | 1199.9 |
| schematic | tt_27 | 2139.6 | 2264.4 | 124.9 | 12067.9 | 12217.1 | 149.2 | 598.6 | 1199.9 |
| schematic | ss_m40 | 2158.5 | 2311.8 | 153.3 | 12073.2 | 12253.1 | 179.9 | 597.7 | 1199.8 |
| schematic | ff_125 | 2123.5 | 2225.8 | 102.3 | 12061.5 | 12187.1 | 125.6 | 599.4 | 1199.9 |

The order holds on both edges at every corner, and VDDA settles to within 2.3 mV of VRET in retention and of VDD after the wake. The extracted cell keeps both switches off for about twice as long as the schematic does (238.5 against 124.9 ps on entry and 261.8 against 149.2 ps on exit at tt_27), and the header closes 131 ps later after SLEEP falls.

The longer gaps come from wire capacitance. With the extracted netlist's wire capacitors removed the gaps are 91.4 and 108.2 ps at tt_27, 113.5 and 132.0 ps at ss_m40 and 74.1 and 90.0 ps at ff_125, and with its junction areas and perimeters removed instead they are within 1.5 ps of the table. Each node of the two delay chains (GH1, GHD, GR1, GRD) carries 2.6 to 3.6 fF of wire while it drives only 0.45 to 2 um of gate width, because every net crosses the VDD n-tap ring on a Metal3 line from the pmos row to the nmos row and meets its gates on a Metal2 track on each side. The SLEEP track runs the whole logic row and couples 1.0 to 1.4 fF each into GH, GH1, GRD and SLEEPB.

Interleaving the two delay chains (nand_h, delay_r2, delay_h1, delay_r1, delay_h2, nand_r) in place of a plain left-to-right order shortened the feedback track from delay_r2 to nand_h and saved one routing track, but lengthened GH1 and GR1. The gaps shrank by 0.1 to 3.1 ps on entry and 6 to 29 ps on exit (241 and 279 ps at tt_27 in the plain order).
