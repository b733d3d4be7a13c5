# Read yield of the read 0 after a rewrite

A tile meets its yield when 99 % of 8x8 tiles read every cell correctly, so each cell may fail the read 0 after a rewrite with a probability of 1.57e-4, which is 3.60 sigma on one side (blemra/mismatch.py). On the committed sizes (M9 0.55, M10 0.38, M11 0.25 um, keeper 0.15/2 um) the read fails at 1.67 sigma at ss_m40 and 4.55 sigma at sf_m40, so ss_m40 misses the target by a wide margin and sf_m40 meets it.

## Method

`make yield` runs benches/studies/read_yield.py on the sizing column (benches/column.sp, schematic cells from tests/cases/sizes_cell11t.json, RBL wire from `evaluate.rbl_wire`). The read fails when DOUT of column A has not fallen 5 ns after RWL rises, which is the end of the read window.

- Each device's threshold is moved by a source in series with its gate, as blemra/mismatch.py moves M9 and M10. A positive shift weakens the device (an nmos gate sits below its net, a pmos gate above). One sigma is the kit's delvto coefficient over sqrt(W L), 3.9 mV um for nmos and 2.2 mV um for pmos.
- Only the tested cell of column A and its periphery are moved. Column B and the other rows keep the plain subcircuits.
- The sensitivity of each device is the central difference of DOUT's time for a shift of plus and minus 1 sigma.
- The first-order most likely failing direction has the component s_i / norm(s) for device i, s_i being its sensitivity per sigma. The distance to failure (beta) is found by bisection along it to 0.05 sigma, from a bracket that doubles from 2 sigma up to 8. The same bisection runs along the direction that `blemra size` uses for read_correct_hs, in which M9 and M10 share the shift in proportion to their variances and nothing else moves.
- To check the first direction, the sensitivities are taken again at the last passing point of its bisection, each by a step of 0.25 sigma that makes the read faster (so that every step stays inside the window), and the bisection is repeated along the new direction.
- At one point where failures are frequent, N samples of the kit's mismatch library (mos_ss_mismatch, seeds 1 to N, which varies delvto, factuo, dw and dl of every device of the column) give a failure fraction. We compare it with Phi(-beta) and give the exact binomial interval at 95 %. If beta at the 5 ns window lies beyond 2.5 sigma, the script judges DOUT at an earlier time within the same window, which is DOUT's time at 2 sigma along the worst direction, and bisects again there.

Every run is one ngspice process with one thread in its own folder under /tmp/blemra-studies/read_yield, four at a time. The bracket and the bisection are limited by count.

## Sensitivities

DOUT time change for a 1 sigma weaker threshold, by central difference (ps per sigma):

| device | sigma (mV) | ss_m40 | sf_m40 |
|---|---|---|---|
| M9 (0.55 um) | 14.59 | +518.9 | +211.7 |
| M10 (0.38 um) | 17.55 | +548.1 | +222.1 |
| M11 (0.25 um) | 21.63 | +30.6 | +19.1 |
| M7 (0.21 um) | 23.60 | +0.5 | +0.4 |
| M8 (0.20 um) | 24.19 | -0.5 | -0.6 |
| keeper (0.15/2 um) | 4.02 | -6.4 | -2.8 |
| sense pmos (1.2 um) | 5.57 | +15.1 | +11.1 |
| sense nmos (0.15 um) | 27.93 | -7.5 | -11.5 |
| precharge (1.0 um) | 6.10 | -0.1 | -0.1 |
| output pmos (0.6 um) | 7.88 | -0.1 | -0.3 |
| output nmos (0.3 um) | 19.75 | +5.1 | +7.1 |
| DOUT at the nominal point (ps) | | 3242 | 1791 |

M9 and M10 carry almost all of the spread, because M10 charges M9's gate after the rewrite and M9 runs near its threshold. The long keeper has little mismatch (4 mV) and matters little. Note that a weaker sense nmos or keeper makes the read faster.

## Distance to failure

| corner | beta along the worst direction (sigma) | beta along the M9/M10 rule (sigma) | angle between them | linear estimate (sigma) |
|---|---|---|---|---|
| ss_m40 | 1.656 to 1.688 | 1.656 to 1.688 | 4.6 deg | 2.33 |
| sf_m40 | 4.531 to 4.562 | 4.562 to 4.594 | 6.2 deg | 10.4 |

The worst direction at ss_m40 is 0.687 on M9, 0.725 on M10, 0.040 on M11 and 0.020 on the sense pmos, with every other component under 0.01. The rule's direction (0.639 on M9, 0.769 on M10) lies within 5 degrees of it and gives the same beta within the bisection's step at ss_m40 and 0.03 sigma more at sf_m40. The rule that `blemra size` uses is therefore a close stand-in for the fuller direction on these sizes.

Taken again at the last passing point (1.656 sigma at ss_m40, 4.531 sigma at sf_m40), the sensitivities are about twice as large (ss_m40: M9 +979, M10 +1024, M11 +67, sense pmos +32, sense nmos -26, keeper -20 ps per sigma), but their direction turns by only 0.8 degrees at ss_m40 and 1.6 degrees at sf_m40. The bisection along the new direction ends in the same brackets (1.656 to 1.688 and 4.531 to 4.562 sigma), so the first direction is as close to the most likely failing point as a 0.03 sigma bisection can tell.

The linear estimate is (5000 ps - nominal) over the norm of the sensitivities (756 ps per sigma at ss_m40). DOUT's time grows faster than linearly as M9 and M10 weaken (4145 ps at 1 sigma, 4756 ps at 1.5 sigma and 4984 ps at 1.66 sigma along the worst direction at ss_m40), so the linear estimate is far too hopeful, and beta must come from the bisection.

Against the target of 3.60 sigma, ss_m40 is short by about 1.9 sigma and sf_m40 has 0.95 sigma to spare. At 1.67 sigma a cell fails with a probability of about 4.7 %, so only about 5 % of tiles would read every cell at ss_m40.

## Sampled check

At ss_m40 the 5 ns window already puts beta within 1.5 to 2.5 sigma, so the samples are judged at the window's end.

| figure | value |
|---|---|
| samples (seeds 1 to 400) | 400 |
| failed | 16 |
| sampled fraction | 4.0 % |
| exact 95 % interval | 2.3 to 6.4 % |
| Phi(-beta) at beta 1.67 (bracket 1.656 to 1.688) | 4.73 % (4.58 to 4.88 %) |
| DOUT of the 384 samples that fell, mean and standard deviation | 3237 ps, 684 ps |

The prediction lies inside the sampled interval and is 1.18 times the sampled fraction. The first-order estimate from threshold shifts of the tested cell and its periphery alone therefore agrees with the kit's full mismatch of the column (all devices, with factuo, dw and dl) at this point.

## Extracted column

benches/read_mc.sp is the signoff bench of the row read_correct_mc on eight extracted cell11t and one colper. `signoff sim signoff/sram11t.toml read_mc -j 4` gave the following on the committed sizes:

| corner | nominal DOUT (ps) | samples failed | DOUT over the samples that fell (ps) |
|---|---|---|---|
| ss_m40 | 3330 | 2 of 40 (seeds 10 and 14) | 2745 to 4962, mean 3224 |
| sf_m40 | 1843 | 0 of 40 | 1227 to 2899, mean 1833 |

The extracted column reads 3 % slower than the sizing column at ss_m40, and 2 of 40 is in line with the 4 % above. The row is therefore listed in signoff/pending until the sizing study is rerun. Note that 40 samples cannot show a failure probability of 1.57e-4 (a cell at the target fails one of 40 samples with a probability of 0.6 %), so the row catches only a read path as weak as today's, and the distance above is the yield estimate.

## Cost

| part | runs | core-seconds |
|---|---|---|
| sensitivities (2 corners, 1 nominal and 22 moved runs each) | 46 | 120 |
| distance (4 bisections) | 38 | 101 |
| second linearisation (11 runs and one bisection at each corner) | 41 | 113 |
| sampled check (400 samples at ss_m40) | 400 | 1004 |
| whole study, `/usr/bin/time -v` | 525 | 1340 (6 min 47 s of wall time on 4 cores, beside a sizing study) |
| read_mc bench, 40 samples at 2 corners | 80 | 114 (37 s of wall time on 4 cores) |

## Limits

- The bisection along any fixed direction gives an upper bound on the true distance. One second linearisation left beta unchanged, which supports the first direction but does not prove that no other region fails closer.
- Gate offsets move only the thresholds. The sampled check adds factuo, dw and dl and every other device, and it agrees at 1.67 sigma, but we have not checked the estimate nearer 3.6 sigma.
- `blemra size` moves M9 and M10 in every cell of both columns, and this study moves the tested cell only. The other rows hold 1, so their M9 is off either way.
- The schematic column carries 9.44 fF of RBL wire from `evaluate.rbl_wire`, and the bench carries the extracted cells, colper and 0.07 fF of joints.
