# Read yield of the read 0 after a rewrite

A tile meets its yield when 99 % of 8x8 tiles read every cell correctly, so each cell may fail the read 0 after a rewrite with a probability of 1.57e-4, which is 3.60 sigma on one side (blemra/mismatch.py). On the committed sizes (M9 0.55, M10 0.38, M11 0.25 um, keeper 0.15/2 um) the read fails at 1.42 sigma at ss_m40 and 4.30 sigma at sf_m40, so ss_m40 misses the target by a wide margin and sf_m40 meets it.

## Method

`make yield` runs benches/studies/read_yield.py on the sizing column as `blemra size` runs it (benches/column.sp, schematic cells from tests/cases/sizes_cell11t.json with the read path's wiring of `evaluate.wired_cell`, RBL wire from `evaluate.rbl_wire`). The read fails when DOUT of column A has not fallen 5 ns after RWL rises, which is the end of the read window.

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
| M9 (0.55 um) | 14.59 | +558.7 | +225.7 |
| M10 (0.38 um) | 17.55 | +594.4 | +236.7 |
| M11 (0.25 um) | 21.63 | +33.7 | +20.0 |
| M7 (0.21 um) | 23.60 | +0.4 | +0.4 |
| M8 (0.20 um) | 24.19 | -0.4 | -0.4 |
| keeper (0.15/2 um) | 4.02 | -7.2 | -3.3 |
| sense pmos (1.2 um) | 5.57 | +16.2 | +11.9 |
| sense nmos (0.15 um) | 27.93 | -8.5 | -12.5 |
| precharge (1.0 um) | 6.10 | -0.1 | -0.1 |
| output pmos (0.6 um) | 7.88 | -0.1 | -0.3 |
| output nmos (0.3 um) | 19.75 | +5.4 | +7.2 |
| DOUT at the nominal point (ps) | | 3446 | 1901 |

M9 and M10 carry almost all of the spread, because M10 charges M9's gate after the rewrite and M9 runs near its threshold. The long keeper has little mismatch (4 mV) and matters little. Note that a weaker sense nmos or keeper makes the read faster.

## Distance to failure

| corner | beta along the worst direction (sigma) | beta along the M9/M10 rule (sigma) | angle between them | linear estimate (sigma) |
|---|---|---|---|---|
| ss_m40 | 1.406 to 1.438 | 1.406 to 1.438 | 4.5 deg | 1.90 |
| sf_m40 | 4.281 to 4.312 | 4.312 to 4.344 | 6.2 deg | 9.44 |

The worst direction at ss_m40 is 0.684 on M9, 0.728 on M10, 0.041 on M11 and 0.020 on the sense pmos, with every other component under 0.01. The rule's direction (0.639 on M9, 0.769 on M10) lies within 5 degrees of it and gives the same beta within the bisection's step at ss_m40 and 0.03 sigma more at sf_m40. The rule that `blemra size` uses is therefore a close stand-in for the fuller direction on these sizes.

Taken again at the last passing point (1.406 sigma at ss_m40, 4.281 sigma at sf_m40), the sensitivities are about twice as large (ss_m40: M9 +945, M10 +994, M11 +66, sense pmos +31, sense nmos -24, keeper -19 ps per sigma), but their direction turns by only 0.7 degrees at ss_m40 and 1.5 degrees at sf_m40. The bisection along the new direction ends in the same brackets, so the first direction is as close to the most likely failing point as a 0.03 sigma bisection can tell.

The linear estimate is (5000 ps - nominal) over the norm of the sensitivities (817 ps per sigma at ss_m40). DOUT's time grows faster than linearly as M9 and M10 weaken (4432 ps at 1 sigma, 4745 ps at 1.25 sigma and 4966 ps at 1.41 sigma along the worst direction at ss_m40), so the linear estimate is too hopeful, and beta must come from the bisection.

Against the target of 3.60 sigma, ss_m40 is short by about 2.2 sigma and sf_m40 has 0.7 sigma to spare. At 1.42 sigma a cell fails with a probability of about 7.8 %, so under 1 % of tiles would read every cell at ss_m40.

## Sampled check

At ss_m40 beta at the 5 ns window is 1.42 sigma, a little nearer than 1.5, which only gives more failures to count, so the samples are judged at the window's end.

| figure | value |
|---|---|
| samples (seeds 1 to 400) | 400 |
| failed | 27 |
| sampled fraction | 6.75 % |
| exact 95 % interval | 4.5 to 9.7 % |
| Phi(-beta) at beta 1.42 (bracket 1.406 to 1.438) | 7.75 % (7.53 to 7.98 %) |
| DOUT of the 373 samples that fell, mean and standard deviation | 3393 ps, 686 ps |

The prediction lies inside the sampled interval and is 1.15 times the sampled fraction. The first-order estimate from threshold shifts of the tested cell and its periphery alone therefore agrees with the kit's full mismatch of the column (all devices, with factuo, dw and dl) at this point. The same study on the column before its cells carried the read path's wiring gave beta 1.656 to 1.688 at ss_m40 (4.73 % predicted) and 16 of 400 samples (4.0 %, 2.3 to 6.4 %), a second point that agrees.

## Extracted column

benches/read_mc.sp is the signoff bench of the row read_correct_mc on eight extracted cell11t and one colper. `signoff sim signoff/sram11t.toml read_mc -j 4` gave the following on the committed sizes:

| corner | nominal DOUT (ps) | samples failed | DOUT over the samples that fell (ps) |
|---|---|---|---|
| ss_m40 | 3330 | 2 of 40 (seeds 10 and 14) | 2745 to 4962, mean 3224 |
| sf_m40 | 1843 | 0 of 40 | 1227 to 2899, mean 1833 |

The sizing column reads 3.5 % slower than the extracted column at ss_m40 (3446 against 3330 ps), and 2 of 40 is in line with the 6.75 % above. The row is therefore listed in signoff/pending until the sizing study is rerun. Note that 40 samples cannot show a failure probability of 1.57e-4 (a cell at the target fails one of 40 samples with a probability of 0.6 %), so the row catches only a read path as weak as today's, and the distance above is the yield estimate.

## Cost

| part | runs | core-seconds |
|---|---|---|
| sensitivities (2 corners, 1 nominal and 22 moved runs each) | 46 | 123 |
| distance (4 bisections) | 38 | 100 |
| second linearisation (11 runs and one bisection at each corner) | 41 | 103 |
| sampled check (400 samples at ss_m40) | 400 | 972 |
| whole study, `/usr/bin/time -v` | 525 | 1299 (6 min 4 s of wall time on 4 cores, beside a sizing study) |
| read_mc bench, 40 samples at 2 corners | 80 | 114 (37 s of wall time on 4 cores) |

## Limits

- The bisection along any fixed direction gives an upper bound on the true distance. One second linearisation left beta unchanged, which supports the first direction but does not prove that no other region fails closer.
- Gate offsets move only the thresholds. The sampled check adds factuo, dw and dl and every other device, and it agrees at 1.42 and 1.67 sigma, but we have not checked the estimate nearer 3.6 sigma.
- `blemra size` moves M9 and M10 in every cell of both columns, and this study moves the tested cell only. The other rows hold 1, so their M9 is off either way.
- The sizing column carries 9.44 fF of RBL wire from `evaluate.rbl_wire` and the cell wiring of blemra/tech.py, and the bench carries the extracted cells, colper and 0.07 fF of joints.
