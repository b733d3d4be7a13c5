# Read yield of the read 0 after a rewrite

A tile meets its yield when 99 % of 8x8 tiles read every cell correctly, so each cell may fail the read 0 after a rewrite with a probability of 1.57e-4, which is 3.60 sigma on one side (blemra/mismatch.py). On the committed sizes of the third sizing study (M9 1.25, M10 0.40, M11 0.61, M8 1.01, M7 0.62 um, keeper 0.15/2 um) the read fails at 4.45 sigma at ss_m40 and 7.83 sigma at sf_m40, so both corners meet the target, ss_m40 with 0.85 sigma to spare. The second study's sizes (M9 1.25, M10 0.47, M11 0.50, M8 1.26 um) failed at 5.14 sigma at ss_m40, and the first study's (M9 0.55, M10 0.38, M11 0.25 um) at 1.42 sigma.

## Method

`make yield` runs benches/studies/read_yield.py on the sizing column as `blemra size` runs it (benches/column.sp, schematic cells from tests/cases/sizes_cell11t.json with the read path's wiring of `evaluate.wired_cell`, RBL wire from `evaluate.rbl_wire`). The read fails when DOUT of column A has not fallen 5 ns after RWL rises, which is the end of the read window. The figures for the committed sizes come from main at 626dc51.

- Each device's threshold is moved by a source in series with its gate, as blemra/mismatch.py moves M9 and M10. A positive shift weakens the device (an nmos gate sits below its net, a pmos gate above). One sigma is the kit's delvto coefficient over sqrt(W L), 3.9 mV um for nmos and 2.2 mV um for pmos.
- Only the tested cell of column A and its periphery are moved. Column B and the other rows keep the plain subcircuits.
- The sensitivity of each device is the central difference of DOUT's time for a shift of plus and minus 1 sigma.
- The first-order most likely failing direction has the component s_i / norm(s) for device i, s_i being its sensitivity per sigma. The distance to failure (beta) is found by bisection along it to 0.05 sigma, from a bracket that doubles from 2 sigma up to 8. The same bisection runs along the direction that `blemra size` uses for read_correct_hs, in which M9 and M10 share the shift in proportion to their variances and nothing else moves.
- To check the first direction, the sensitivities are taken again at the last passing point of its bisection, each by a step of 0.25 sigma that makes the read faster (so that every step stays inside the window), and the bisection is repeated along the new direction.
- At one point where failures are frequent, N samples of the kit's mismatch library (mos_ss_mismatch, seeds 1 to N, which varies delvto, factuo, dw and dl of every device of the column) give a failure fraction. We compare it with Phi(-beta) and give the exact binomial interval at 95 %. If beta at the 5 ns window lies beyond 2.5 sigma, the script judges DOUT at an earlier time within the same window, which is DOUT's time at 2 sigma along the worst direction, and bisects again there.

Every run is one ngspice process with one thread in its own folder under /tmp/blemra-studies/read_yield, four at a time. The bracket and the bisection are limited by count.

## Sensitivities

DOUT time change for a 1 sigma weaker threshold on the committed sizes, by central difference (ps per sigma):

| device | W/L (um) | sigma (mV) | ss_m40 | sf_m40 |
|---|---|---|---|---|
| M9 | 1.25/0.13 | 9.68 | +175.3 | +83.3 |
| M10 | 0.40/0.13 | 17.10 | +271.9 | +130.3 |
| M11 | 0.61/0.13 | 13.85 | +9.7 | +5.7 |
| M7 | 0.62/0.13 | 13.74 | +0.6 | +0.4 |
| M8 | 1.01/0.13 | 10.76 | -0.5 | -0.4 |
| keeper | 0.15/2 | 4.02 | -2.1 | -0.8 |
| sense pmos | 1.2/0.13 | 5.57 | +9.5 | +5.4 |
| sense nmos | 0.15/0.13 | 27.93 | -1.9 | -3.2 |
| precharge | 1.0/0.13 | 6.10 | -0.1 | -0.0 |
| output pmos | 0.6/0.13 | 7.88 | -0.1 | -0.1 |
| output nmos | 0.3/0.13 | 19.75 | +4.4 | +4.0 |
| DOUT at the nominal point (ps) | | | 2055 | 1259 |

M9 and M10 carry almost all of the spread, because M10 charges M9's gate after the rewrite and M9 runs near its threshold. M10 leads by more than on the second study's sizes, since it is narrower (0.40 against 0.47 um) and its sigma grew from 15.78 to 17.10 mV. The long keeper has little mismatch (4 mV) and matters little. Note that a weaker sense nmos or keeper makes the read faster. On the second study's sizes M9 and M10 gave +159.5 and +226.5 ps per sigma at ss_m40 from a nominal 1901 ps, and on the first study's +559 and +594 ps per sigma from 3446 ps.

## Distance to failure

| sizes | corner | beta along the worst direction (sigma) | beta along the M9/M10 rule (sigma) | angle between them | linear estimate (sigma) |
|---|---|---|---|---|---|
| third study, committed | ss_m40 | 4.438 to 4.469 | 4.469 to 4.500 | 4.2 deg | 9.09 |
| third study, committed | sf_m40 | 7.812 to 7.844 | 7.844 to 7.875 | 4.6 deg | 24.2 |
| second study | ss_m40 | 5.125 to 5.156 | 5.156 to 5.188 | 5.3 deg | 11.2 |
| second study | sf_m40 | beyond 8 | beyond 8 | 6.0 deg | 28.8 |
| first study | ss_m40 | 1.406 to 1.438 | 1.406 to 1.438 | 4.5 deg | 1.90 |
| first study | sf_m40 | 4.281 to 4.312 | 4.312 to 4.344 | 6.2 deg | 9.44 |

On the committed sizes the worst direction at ss_m40 is 0.541 on M9, 0.840 on M10, 0.030 on M11, 0.029 on the sense pmos and 0.014 on the output nmos, with every other component under 0.01. The rule's direction (0.492 on M9, 0.870 on M10) lies about 4 degrees from it and gives a beta one bisection step (0.03 sigma) larger at both corners. The rule that `blemra size` uses is therefore a close stand-in for the fuller direction, slightly optimistic because it leaves out M11 and the sense pmos.

Taken again at the last passing point (4.438 sigma at ss_m40, 7.812 sigma at sf_m40), the sensitivities are three to four times larger at ss_m40 (M9 +658, M10 +1008, M11 +42, sense pmos +29, sense nmos -20, keeper -14 ps per sigma) and eight times larger at sf_m40 (M9 +700, M10 +1050, sense nmos -49). Their direction turns by 1.0 degree at ss_m40 and 2.0 degrees at sf_m40, and both bisections along the new directions end in the same brackets. On the second study's sizes the turn was 1.6 degrees at ss_m40, and on the first study's 0.7 and 1.5 degrees, also with unchanged brackets. The first direction is therefore as close to the most likely failing point as a 0.03 sigma bisection can tell.

The linear estimate is (5000 ps - nominal) over the norm of the sensitivities (324 ps per sigma at ss_m40, 155 at sf_m40). DOUT's time grows faster than linearly as M9 and M10 weaken (2917 ps at 2 sigma, 4457 ps at 4 sigma and 4970 ps at 4.438 sigma along the worst direction at ss_m40), so the linear estimate is far too hopeful, and beta must come from the bisection.

At 4.45 sigma a cell fails with a probability of about 4.2e-6, and at 7.83 sigma about 2e-15, against the 1.57e-4 that 99 % of tiles allow. On the second study's sizes, 5.14 sigma meant about 1.4e-7 at ss_m40. On the first study's, 1.42 sigma meant about 7.8 % per cell and under 1 % of good tiles at ss_m40.

## Sampled check

On the committed sizes beta at the 5 ns window is beyond 2.5 sigma, so the script judges DOUT at 2920 ps after RWL rises, its time at 2 sigma along the worst direction at ss_m40 (2917 ps) rounded to 10 ps. The bisection at that time gives 2.000 to 2.031 sigma. RWL stays high for the whole 5 ns, so this stands in for a shorter window without moving RWL's falling edge.

| figure | third study (committed), DOUT at 2920 ps | second study, DOUT at 2610 ps | first study, DOUT at 5 ns |
|---|---|---|---|
| samples (seeds 1 to 400) | 400 | 400 | 400 |
| failed | 9 | 10 | 27 |
| sampled fraction | 2.25 % | 2.50 % | 6.75 % |
| exact 95 % interval | 1.03 to 4.23 % | 1.21 to 4.55 % | 4.50 to 9.67 % |
| beta (bracket) | 2.02 (2.000 to 2.031) | 1.98 (1.969 to 2.000) | 1.42 (1.406 to 1.438) |
| Phi(-beta) | 2.19 % (2.11 to 2.28 %) | 2.36 % (2.28 to 2.45 %) | 7.75 % (7.53 to 7.98 %) |
| DOUT of the samples that fell, mean and standard deviation | 2079 ps, 345 ps (all 400) | 1912 ps, 292 ps (all 400) | 3393 ps, 686 ps (373) |

Each prediction lies inside its sampled interval, at 0.97, 0.94 and 1.15 times the sampled fraction. The first-order estimate from threshold shifts of the tested cell and its periphery alone therefore agrees with the kit's full mismatch of the column (all devices, with factuo, dw and dl) at all three points. On the committed sizes DOUT fell between 1298 and 3482 ps in the 400 samples, so none failed at the 5 ns window itself. An earlier run on the first study's sizes, on the column before its cells carried the read path's wiring, gave beta 1.656 to 1.688 (4.73 % predicted) and 16 of 400 samples (4.0 %, 2.3 to 6.4 %), a fourth point that agrees.

## Extracted column

benches/read_mc.sp is the signoff bench of the row read_correct_mc on eight extracted cell11t and one colper. On the committed sizes `signoff sim signoff/sram11t.toml read_mc --corner ss_m40 --samples 40` and the same at sf_m40 gave the rows below, with the nominal DOUT from `--samples 0`.

| sizes | corner | nominal DOUT (ps) | samples failed | DOUT over the samples that fell (ps) |
|---|---|---|---|---|
| third study, committed | ss_m40 | 1990 | 0 of 40 | 1428 to 2992, mean 2110 |
| third study, committed | sf_m40 | 1221 | 0 of 40 | 934 to 1660, mean 1268 |
| second study | ss_m40 | 1818 | 0 of 40 | 1327 to 2861, mean 1883 |
| second study | sf_m40 | 1127 | 0 of 40 | 887 to 1588, mean 1156 |
| first study | ss_m40 | 3330 | 2 of 40 (seeds 10 and 14) | 2745 to 4962, mean 3224 |
| first study | sf_m40 | 1843 | 0 of 40 | 1227 to 2899, mean 1833 |

The extracted column reads 3 % faster than the sizing column on the committed sizes (1990 against 2055 ps at ss_m40, 1221 against 1259 ps at sf_m40). The bench's RBL wire stays at 0.07 fF, since the extracted tile still adds 0.05 to 0.07 fF of joints to what eight cells and colper hold. Note that 40 samples cannot show a failure probability of 1.57e-4 (a cell at the target fails one of 40 samples with a probability of 0.6 %), so the row catches only a read path as weak as the first study's, and the distance above is the yield estimate.

## Cost

On the committed sizes:

| part | runs | core-seconds |
|---|---|---|
| sensitivities (2 corners, 1 nominal and 22 moved runs each) | 46 | 115 |
| distance (4 bisections) | 44 | 108 |
| second linearisation (11 runs and one bisection at each corner) | 44 | 105 |
| sampled check (a limit run, a bisection at 2920 ps and 400 samples at ss_m40) | 410 | 1033 |
| whole study, `/usr/bin/time -v` | 544 | 1362 (7 min 41 s of wall time on 4 cores of a shared machine) |
| read_mc bench, 40 samples at 2 corners | 80 | 108 (28 s of wall time, 2 cores per corner) |

The distance and the second linearisation cost more than on the second study's sizes because sf_m40 now fails within 8 sigma, so both of its bisections run to the end and it is linearised again as well. On the second study's sizes the whole study took 1220 core-seconds and the bench 104, and on the first study's 1299 and 114.

## Limits

- The bisection along any fixed direction gives an upper bound on the true distance. One second linearisation left beta unchanged at each corner, which supports the first direction but does not prove that no other region fails closer.
- Gate offsets move only the thresholds. The sampled check adds factuo, dw and dl and every other device, and it agrees at 1.42, 1.67, 1.98 and 2.02 sigma, but we have not checked the estimate nearer 3.6 sigma or at 4.5 sigma.
- The sampled point on the committed sizes judges DOUT at 2920 ps inside a 5 ns RWL pulse, not at the end of a shorter pulse.
- `blemra size` moves M9 and M10 in every cell of both columns, and this study moves the tested cell only. The other rows hold 1, so their M9 is off either way.
- The sizing column carries 10.44 fF of RBL wire from `evaluate.rbl_wire` on the committed sizes, against 10.51 to 10.53 fF on each RBL of the extracted arr8x8. Its cell wiring (blemra/tech.py) was taken from the second study's extracted cell (M8 1.26, M10 0.47 um), not from the committed one. The bench carries the extracted cells, colper and 0.07 fF of joints.
