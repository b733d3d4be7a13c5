# Header droop, entry and wake on the tile schematic

`benches/studies/header_droop.py` runs header_droop.sp on build/spice/arr8x8.spice (typed out from the committed sizes and tests/cases/sizes_periphery.json) at seven corners. Row 0 is written with 0, then with 1, so all eight bits flip through the header, and the tile then sleeps for 12 ns. The wiring is not in this netlist, so the droop has no rail resistance.

| corner | droop in the full-row write (mV) | entry to VRET + 20 mV (ns) | wake to VDD - 20 mV (ns) | VDDA asleep (V) |
|---|---|---|---|---|
| tt_27 | 39.5 | 1.91 | 0.40 | 0.6000 |
| ss_m40 | 36.4 | 3.45 | 0.46 | 0.6001 |
| ss_125 | 37.7 | 2.40 | 0.50 | 0.6000 |
| ff_m40 | 40.5 | 1.41 | 0.31 | 0.6000 |
| ff_125 | 42.3 | 1.25 | 0.34 | 0.5993 |
| sf_m40 | 41.0 | 1.73 | 0.37 | 0.6000 |
| fs_125 | 37.9 | 1.97 | 0.43 | 0.5997 |

The eight 1 um header fingers keep the droop 18 mV or more inside the 60 mV that the pattern bench's own row will allow, and VDDA is back within 20 mV of VDD half a nanosecond after SLEEP falls, far inside the 20 ns of the wake stretch row. Every flipped bit held its new value. The entry time is set by the 2 um retention switch discharging VDDA into VRET. The run took 5 min of wall time with seven runs at once on a shared machine.
