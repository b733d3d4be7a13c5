# Pattern bench step study

The pattern bench (benches/pattern.sp) runs about 250 ns of writes and reads and a retention interval of 1.015 us on the extracted tile. One ngspice transient has a single maximum step, so the bench relaxes it for the whole deck to 10 ns (`.param max_step=10n`) and leaves the step to ngspice's truncation-error control and the breakpoints of its PWL sources, which put a corner at every edge of every input.

## Method

```
make layouts
.venv/bin/python benches/studies/pattern_step.py --jobs 2
```

The script extracts arr8x8 with `signoff extract`, runs the committed deck and the same deck with `.param max_step=0.1n` at tt_27 through tests/deck.py (one ngspice thread each, node names flattened as signoff does), and judges both with benches/pattern_post.py. It exits 1 if a count (bit_errors, bits_checked, reads) differs at all or any other figure by more than 2 %. Run folders go under /tmp/blemra-studies/pattern_step.

## Results

Run on the committed deck of this change (datasheet wake time 2 ns, least sleep time 15 ns), two runs at a time on an 8-core machine that was also running `make wake`:

| figure | 0.1 ns step | 10 ns step | difference (%) |
|---|---|---|---|
| bit_errors | 0 | 0 | 0 |
| bits_checked | 64 | 64 | 0 |
| reads | 24 | 24 | 0 |
| vdda_droop_mv | 39.0419 | 39.0408 | -0.003 |
| switch_overlap_ps | 0 | 0 | 0 |
| vth_header_mv | 406.326 | 406.322 | -0.001 |
| vth_retention_mv | 404.045 | 404.047 | +0.000 |
| vdda_close_mv | 1207.93 | 1198.92 | -0.746 |
| vret_entry_fc | 224.556 | 227.197 | +1.176 |
| entry_ns | 4.97565 | 4.97522 | -0.009 |
| retention_ns | 1010.02 | 1010.02 | 0 |
| wall time (s) | 303.6 | 92.0 | |

Every count agrees exactly and every other figure within 1.2 %. The largest differences are in the entry. With the long step VDDA rings by some 20 uV from one step to the next through the quiet sleep (ngspice's trapezoidal rule), and VRET's current with it by about 1.6 uA, so vret_entry_fc is taken as the net charge from SLEEP rising until VDDA is within 20 mV of VRET, where the ringing cancels, and not from the current that VRET sinks alone. A first form of the post script that integrated only the current VRET sinks, over the whole sleep, read 1123 fC with a 1 ns step and 409 fC with the 10 ns step at tt_27, all of it from that ringing. vdda_close_mv is VDDA where the retention switch's gate passes its threshold, and the two steps sample the 9 mV kick that GH's rise couples into VDDA at different points.

The leak bench has had its relaxed step since the study in benches/studies/leak_step.md (5 s of CPU against 299 s at tt_27).
