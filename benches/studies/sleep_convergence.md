# Sleep bench convergence study

The sleep bench (benches/sleep.sp) solves one DC point of the extracted arr8x8 with SLEEP high. G8, G9 and N of every cell are held by nothing but leakage, and at the cold corners Newton's steps on these 192 nodes keep moving by up to 0.15 mV from one iteration to the next. The default convergence test allows 1 uV plus 0.1 % of the node's voltage, which the nodes near ground (G9 at 55 mV, N at 64 mV) meet only now and then, and all 192 together only by chance. At ss_m40 the clean tile took 3394 Newton iterations (114 s of analysis), and with the retention switch driven with the wrong sense Newton failed all 5000, gmin stepping failed after it, and source stepping found the point after 15,305 iterations in all (478 s). Even the converged solution itself, given to every node as a nodeset, did not let Newton finish within 5000 iterations.

The bench now sets `.option itl1=500 vntol=1e-4`. The 0.1 mV absolute tolerance lets every floating node pass together, and the clean tile settles in 30 to 52 iterations at all 15 corners. The iteration limit goes back from 5000 to 500, so that a faulted tile whose Newton fails reaches gmin stepping after 500 iterations instead of 5000, and gmin stepping gives the same point either way. A 0.1 mV tolerance is far below every limit the bench's rows judge (20 mV of offset, a tenth of VDDA for a latch, a tenth of VDD for DOUT). VDDA and the supply currents sit on well-conditioned nodes, which Newton converges on quadratically, so they keep their digits.

## Method

```
make layouts
.venv/bin/python benches/studies/sleep_convergence.py --jobs 4
```

The script extracts arr8x8 with `signoff extract` and, for each planted fault whose entry fails a row on the sleep bench (tests/faults/retention_wrong_sense.patch and tests/faults/header_on.patch), copies the project to /tmp/blemra-studies/sleep_convergence, applies the patch, builds and extracts it there. It then runs the bench in two forms on each netlist at tt_27, ss_m40 and ff_125: as committed, and with its option line set back to `.option itl1=5000`, the line before the change. Both forms count Newton iterations after the operating point, and both are composed as tests/deck.py composes a deck (the corner's mos library, one ngspice thread). The script exits 1 if a count differs or another figure differs by more than 1 %.

## Results

The run below was made on a clean clone of 8fd0fcc, six runs at a time on an 8-core machine with nothing else running. An earlier run on the working tree before that commit, four at a time beside a `signoff run`, gave the same figures and iteration counts. Differences are (after - before) / before. The counts (data_errors and rbl_lost) were equal in every case: 0 on the clean and header-on tiles, and 48, 0 and 48 latches lost under the wrong sense at tt_27, ss_m40 and ff_125.

| netlist | corner | vdda_mv | vdda_offset_mv | vdd_sleep_na | vret_sleep_na | sleep_current_na | largest difference (%) |
|---|---|---|---|---|---|---|---|
| clean | tt_27 | 599.99 | 0.00973373 | 3.14737 | 2.14697 | 5.29433 | 0.000 |
| clean | ss_m40 | 599.999 | 0.000561895 | 0.118945 | 0.0483945 | 0.167339 | +0.047 (vdda_offset_mv, vret_sleep_na) |
| clean | ff_125 | 598.405 | 1.59525 | 771.24 | 655.799 | 1427.04 | 0.000 |
| retention_wrong_sense | tt_27 | 59.5329 | 540.467 | 2.66501 | 0.138426 | 2.80343 | 0.000 |
| retention_wrong_sense | ss_m40 | 174.448 | 425.552 | 0.122952 | -3.83741e-05 | 0.122952 | -0.001 (vdda_mv) |
| retention_wrong_sense | ff_125 | 73.2738 | 526.726 | 639.664 | 91.4391 | 731.103 | 0.000 |
| header_on | tt_27 | 1128.53 | 528.53 | 284493 | -284485 | 284493 | 0.000 |
| header_on | ss_m40 | 1134.29 | 534.29 | 244877 | -244873 | 244877 | 0.000 |
| header_on | ff_125 | 1123.09 | 523.09 | 355805 | -354067 | 355805 | 0.000 |

The figures in the table are the committed form's. Before the change the clean ss_m40 point read 0.000561633 mV of offset and 0.0483719 nA from VRET. The sleep current already sums what the supplies deliver in both forms, a sinking supply counted as 0, so the comparison is of the convergence change alone.

| netlist | corner | iterations before | after | wall time before (s) | after (s) |
|---|---|---|---|---|---|
| clean | tt_27 | 42 | 42 | 2.6 | 2.8 |
| clean | ss_m40 | 3394 | 39 | 112.0 | 3.1 |
| clean | ff_125 | 35 | 35 | 2.7 | 2.6 |
| retention_wrong_sense | tt_27 | 59 | 59 | 2.8 | 2.7 |
| retention_wrong_sense | ss_m40 | 15,305 | 52 | 479.7 | 3.3 |
| retention_wrong_sense | ff_125 | 189 | 189 | 3.1 | 3.3 |
| header_on | tt_27 | 49 | 49 | 2.8 | 2.8 |
| header_on | ss_m40 | 54 | 54 | 3.4 | 3.5 |
| header_on | ff_125 | 39 | 39 | 2.5 | 2.5 |

The study took 8 min 32 s of wall time, almost all of it the builds of the two faulted copies and the two slow runs of the old form. In the CI run of 763d211 the wrong-sense entries took about 520 s at tt_125 as well, a corner this study does not run.

## What else was tried

At ss_m40 on the clean tile, and at all 15 corners where named, on the extracted netlists of the working tree before 8fd0fcc, composed as signoff composes them:

| variant | result |
|---|---|
| the converged solution as a nodeset on G8, G9 and N, `itl1=5000` | Newton failed all 5000 iterations; gmin stepping then left all 64 latches metastable (data_errors 64), 28 s |
| the converged solution as a nodeset on every node | the same, 24 s |
| `gshunt` of 1e-18 or 1e-16 S | still iterating after 4 minutes; stopped and not looked into further |
| `vntol=1e-5`, `itl1=5000` | 13.0 s; figures within 0.01 % of the old form |
| `vntol=1e-4`, `itl1=5000`, 15 corners, clean and wrong sense | clean 2.7 to 3.7 s a corner; under the wrong sense Newton still failed all 5000 iterations at tt_125, ss_27, ff_m40, ff_27, sf_m40, sf_27, sf_125 and fs_27, 22 to 54 s each, and gmin or source stepping found the point |
| `vntol=1e-4`, `itl1=500`, 15 corners, clean and wrong sense | clean 2.5 to 3.2 s a corner, wrong sense 3.0 to 15.2 s (57 to 2756 iterations in all); every figure of all 30 runs equal to the `itl1=5000` run's printed digits |

A nodeset does not help because the starting point is not the problem: the floating nodes jitter by about their own tolerance even at the solution. A shunt conductance would also move the nodes that it damps, so it was not pursued once vntol worked.
