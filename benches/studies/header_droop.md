# Header droop, entry and wake on the tile schematic

`benches/studies/header_droop.py` runs header_droop.sp on build/spice/arr8x8.spice (typed out from the committed sizes and tests/cases/sizes_periphery.json) at seven corners. Row 0 is written with 0, then with 1, so all eight bits flip through the header, and the tile then sleeps for 12 ns. The wiring is not in this netlist, so the droop has no rail resistance.

| corner | droop in the full-row write (mV) | entry to VRET + 20 mV (ns) | wake to VDD - 20 mV (ns) | VDDA asleep (V) |
|---|---|---|---|---|
| tt_27 | 43.2 | 3.16 | 0.50 | 0.6001 |
| ss_m40 | 41.3 | 5.83 | 0.58 | 0.6023 |
| ss_125 | 41.8 | 3.99 | 0.64 | 0.6002 |
| ff_m40 | 44.7 | 2.31 | 0.39 | 0.6000 |
| ff_125 | 45.7 | 2.02 | 0.43 | 0.5987 |
| sf_m40 | 43.9 | 2.95 | 0.47 | 0.6000 |
| fs_125 | 41.3 | 3.25 | 0.56 | 0.5995 |

The eight 1 um header fingers keep the droop 14 mV or more inside the 60 mV that the pattern bench's own row will allow, and VDDA is back within 20 mV of VDD 0.64 ns or less after SLEEP falls, far inside the 20 ns of the wake stretch row. The bit that the deck reads back (row 0, column 7) held its new value at every corner. The entry time is set by the 2 um retention switch discharging VDDA into VRET. At ss_m40 it is 5.8 ns, and VDDA is still 2.3 mV above VRET at 19.9 ns, just before SLEEP falls. At sf_m40 the operating point converged only by source stepping.

These figures are from the sizes of the third sizing study. The run took 5 min 44 s of wall time and 340 core-seconds with `--jobs 1`, one run at a time on a shared machine.
