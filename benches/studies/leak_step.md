# Leak bench step study

The leak bench (benches/leak.sp) writes each state at 1.2 V, reads the read-0 cells, lets VDDA fall to {vdd} at 5 ns and averages the source currents from 50 to 50.5 us. With the 0.1 ns maximum step of the other benches, a run cost about 5 minutes of one core, almost all of it in the quiet wait. The bench now runs with `tran 10n 50.5u 49.9u 10n`, and a source with no load (Vticks) puts a breakpoint every 0.1 ns from 0 to 6 ns. The write, the read and the VDDA fall therefore keep a step of at most 0.1 ns, and over the wait the step is set by truncation-error control. tests/test_leak.py checks that the breakpoints cover every corner of the bias sources and that the saved data holds a point before the window opens.

## Method

The study runs the bench as committed and its 0.1 ns form side by side, on the schematic netlist build/spice/cell11t.spice at vdd = 0.6 V:

```
make layouts
.venv/bin/python benches/studies/leak_step.py --jobs 3
```

The 0.1 ns form is the committed deck with its tran line set to `tran 0.1n 50.5u 49.9u 0.1n` and Vticks removed, which is the bench as it was before the change apart from comments. At tt_27 its figures equal, to the printed digits, those that `signoff sim signoff/sram11t.toml leak --corner tt_27 --schematic --at vdd=0.6` gave for the bench before the change. Both forms are composed and run as in tests/deck.py (mos_tt or mos_ff, one ngspice thread each), and leak_post.py gives the figures. The script exits 1 if a figure, or a source current of leak_currents.txt above 1 fA, differs by more than 2 %. Run folders go under /tmp/blemra-studies/leak_step.

## Results

Differences are (relaxed - 0.1 ns) / 0.1 ns. Times are the CPU time of each ngspice process, measured with the two 0.1 ns runs in parallel.

| figure | tt_27, 0.1 ns | tt_27, relaxed | difference (%) | ff_125, 0.1 ns | ff_125, relaxed | difference (%) |
|---|---|---|---|---|---|---|
| leak_q0_bl_high_na | 0.029861 | 0.029861 | 0.000 | 11.1083 | 11.1083 | 0.000 |
| leak_q0_blb_high_na | 0.021012 | 0.021012 | 0.000 | 7.84393 | 7.84393 | 0.000 |
| leak_q1_bl_high_na | 0.00852 | 0.00852 | 0.000 | 4.82279 | 4.82279 | 0.000 |
| leak_q1_blb_high_na | 0.017369 | 0.01737 | +0.006 | 8.08717 | 8.08717 | 0.000 |
| leak_read0_bl_high_na | 0.030122 | 0.030122 | 0.000 | 11.1325 | 11.1325 | -0.000 |
| leak_read0_blb_high_na | 0.021272 | 0.021272 | 0.000 | 7.86812 | 7.86811 | -0.000 |
| leak_q0_na | 0.029861 | 0.029861 | 0.000 | 11.1083 | 11.1083 | 0.000 |
| leak_q1_na | 0.017369 | 0.01737 | +0.006 | 8.08717 | 8.08717 | 0.000 |
| leak_read0_na | 0.030122 | 0.030122 | 0.000 | 11.1325 | 11.1325 | -0.000 |
| hold_leak_na | 0.030122 | 0.030122 | 0.000 | 11.1325 | 11.1325 | -0.000 |
| leak_read0_q_mv | 0.000104643 | 0.000104642 | -0.001 | 0.0302162 | 0.0302162 | 0.000 |
| leak_read0_g9_mv | 509.756 | 509.428 | -0.064 | 588.012 | 587.817 | -0.033 |
| leak_read0_n_mv | 0.000450368 | 0.000452453 | +0.463 | 0.0303584 | 0.0303882 | +0.098 |
| largest source current difference | -1.28688e-13 A | -1.28634e-13 A | +0.042 | 4.89719e-12 A | 4.89722e-12 A | +0.001 |
| ngspice CPU time (s) | 299.0 | 4.6 | | 298.9 | 3.3 | |

The largest source current difference is RWL of q1_bl_high at tt_27 and RWL of read0_bl_high at ff_125. Every figure agrees within 0.5 %, and the currents agree within 0.05 %. The whole study took 299 s of wall time with three runs at a time.

`.venv/bin/python benches/studies/leak_step.py --corners ss_m40 --jobs 2` adds the cold corner. Every current there equals the 0.1 ns figure to the printed digit (hold_leak_na 0.01794 nA), G9 reads 343.552 against 343.600 mV (-0.014 %), N 9.43231 against 9.41525 uV (+0.181 %) and Q -8.91619 against -8.9161 nV (-0.001 %), for 3.8 s of CPU time against 305.3 s. Note that leak_post.py prints currents to 1 fA, so the read-0 and Q = 1 figures of 0.18 to 0.24 pA at ss_m40 are compared to only three digits.

The 0.1 ns form is not the converged answer either. With the relaxed step and the breakpoints every 50 ps or 10 ps instead of 0.1 ns, G9 moves to 509.392 and 509.336 mV at tt_27, further from the 0.1 ns run, so most of the G9 difference is the coarser read of the 0.1 ns run.

## What else was tried

All at tt_27 unless named, against the 0.1 ns run above.

| variant | wall time of the run (s) | leak_read0_q_mv (%) | leak_read0_g9_mv (%) | leak_read0_n_mv (%) | hold_leak_na (%) |
|---|---|---|---|---|---|
| 10 ns maximum step, no Vticks | 3.6 | -14.9 | +0.137 | -1.75 | 0.000 |
| 10 ns maximum step, no Vticks, ff_125 | 3.3 | -0.04 | +0.071 | -0.22 | 0.000 |
| 100 ns maximum step, no Vticks | 1.3 | +928 | +0.137 | +96.9 | +0.007 |
| 100 ns maximum step, Vticks | 0.8 | +0.60 | -0.064 | +0.75 | 0.000 |
| 1 ns maximum step, Vticks | 30.3 | 0.00 | -0.064 | +0.46 | 0.000 |
| 10 ns maximum step, Vticks to 20 ns | 4.3 | 0.00 | -0.064 | +0.46 | 0.000 |

Without the breakpoints the currents still agree, but Q after the read is 15 % low at tt_27, which misses the 2 % bar, and a 100 ns step moves Q and N by a factor of up to ten. These two figures are only 0.1 and 0.45 uV at tt_27, so they mainly show how the read's end state depends on the step. The breakpoints through the first 6 ns fix both. A 100 ns maximum step with the breakpoints also agrees. The bench keeps 10 ns, which leaves 50 points in the averaging window for 4 s of CPU time.

On the extracted cell at tt_27, `signoff sim signoff/sram11t.toml leak --corner tt_27 --at vdd=0.6` took 5 s with the relaxed deck, and the same command on a temporary configuration that pointed at the 0.1 ns form took 310 s. Every current agreed to the printed digits (hold_leak_na 0.029482 nA in both), G9 read 444.49 against 444.85 mV (-0.08 %) and N 1.3449 against 1.3353 uV (+0.72 %).
