sleep_wrong_sense.py gates the retention switch of the schematic tile from GR1, the inverse of GR, and runs benches/sleep.sp on it (case S2); it is not part of CI.
At tt_27 VDDA settles at 99.9 mV, 500.1 mV from VRET, with 32 latches off the checkerboard (the bench then still refused such a run; it now prints data_errors); at ss_m40 it gave an offset of 314.0 mV with the data held. The planted fault tests/faults/retention_wrong_sense.patch, which feeds the retention gate's NAND from SLEEPB, is the form that signoff runs on the layout.
