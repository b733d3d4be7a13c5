drv: data retention voltage of cell11t from hold butterflies

Xdut WL BL BLB RWL RBL VDDA VSS cell11t
Xcopy WL BL BLB RWL RBL VDDA VSS cell11t

* SUPPLY AND TERMINALS
* The periphery stays on the full supply in retention, so only VDDA moves.
Vvdd VDDA 0 {vdd}
Vvss VSS 0 0
Vwl WL 0 0
Vbl BL 0 {vdd}
Vblb BLB 0 0
Vrwl RWL 0 0
Vrbl RBL 0 {vdd}

* OPEN LOOP
* Xdut has Q forced to x and gives QB = f(x). Xcopy has QB forced to f(x)
* and gives Q = h(x) = g(f(x)), the latch cut open at Q. Both states exist
* when d = h(x) - x falls below -delta at some x and rises above +delta at
* a larger x, since d then crosses zero downwards once below and once above
* the metastable point.
Vforce_q xdut.q 0 0
Eloop xcopy.qb 0 xdut.qb 0 1

.control
let supply = @vvdd[dc]

* BISECTION SETTINGS
* A lobe whose loop gap stays within delta = 1 mV counts as missing, as
* snm_post.py drops a square under 1 mV. The figure is the top of the last
* bracket, so the DRV lies at most one 5 mV step below it.
let delta = 1m
let grid = 5m
let sweep_step = 1m
let steps = floor(supply / grid + 1e-6)

* BOOKKEEPING
* These live in the constants plot, so that each new dc plot still sees
* them. A name of a net (vdda) would be hidden by that net's vector.
let low = 0
let high = 0
let probe = 0
let trial = 0
let top = 0
let found = 0
let polarity = 0
let bl_level = 0
let blb_level = 0
let drv_bl_high_mv = 0
let drv_blb_high_mv = 0
let drv_mv = 0

while polarity < 2
  if polarity = 0
    let bl_level = supply
    let blb_level = 0
  else
    let bl_level = 0
    let blb_level = supply
  end

  * The full supply is tried first, and VDDA = 0 is taken to hold no data.
  let low = 0
  let high = steps + 1
  let probe = steps
  while high - low > 1
    * Every trial starts from a reset circuit, which drops the alters. At
    * ss_m40 a sweep after an operating point that needed gmin and source
    * stepping was seen to leave wrong curves in the sweeps that followed.
    let trial = probe * grid
    reset
    alter vbl dc = $&bl_level
    alter vblb dc = $&blb_level
    alter vvdd dc = $&trial
    dc vforce_q 0 $&trial $&sweep_step

    * largest d after the first x at which d < -delta
    let gap = v(xcopy.q) - v(xdut.q)
    let index = vector(length(gap))
    let below = gap lt -delta
    let first = vecmin(index + length(gap) * (1 - below))
    let after = index gt first
    let top = vecmax(gap - 1e3 * (1 - after))

    if top > delta
      let high = probe
    else
      let low = probe
    end
    let probe = floor((low + high) / 2)
    destroy $curplot
  end

  * A cell without both states at the full supply gets the supply as its
  * figure, which fails the row, instead of voiding the run.
  let found = high * grid
  if high > steps
    let found = supply
    if polarity = 0
      echo drv: no two stable states with BL high at the full supply
    else
      echo drv: no two stable states with BLB high at the full supply
    end
  end
  if polarity = 0
    let drv_bl_high_mv = 1e3 * found
  else
    let drv_blb_high_mv = 1e3 * found
  end
  let polarity = polarity + 1
end

if drv_blb_high_mv > drv_bl_high_mv
  let drv_mv = drv_blb_high_mv
else
  let drv_mv = drv_bl_high_mv
end
print drv_bl_high_mv
print drv_blb_high_mv
print drv_mv
.endc

.end
