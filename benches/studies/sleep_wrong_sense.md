sleep_wrong_sense.py gates the retention switch of the schematic tile from GR1, the inverse of GR, and runs benches/sleep.sp on it (case S2); it is not part of CI.
At tt_27 VDDA settles at 99.9 mV, 500.1 mV from VRET, and the bench refuses the run because 32 latches lost the checkerboard; at ss_m40 it prints an offset of 314.0 mV with the data held.
