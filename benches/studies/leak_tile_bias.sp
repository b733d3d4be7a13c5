leak_tile_bias: cell11t hold leakage at VDDA = 0.6 V, terminals at 0.6 V against the sleeping tile's bias

.lib cornerMOSlv.lib mos_tt
.temp 27
* The currents are tens of pA, under the default abstol of 1 pA
.option abstol=1e-16 reltol=1e-5
.include ../../build/spice/cell11t.spice

Xdut WL BL BLB RWL RBL VDDA VSS cell11t

* STATE AND SLEEP BIAS
* The state is written and, for the read-0 state, read at 1.2 V. VDDA then
* falls to 0.6 V while BL, BLB and RBL move to the bias under test.
.param q_level=0 rwl_level=0
.param bl_sleep=0.6 blb_sleep=0.6 rbl_sleep=0.6
.param blb_level={1.2 - q_level}
.ic v(xdut.q)={q_level} v(xdut.qb)={blb_level}

* SOURCES
Vvdda VDDA 0 pwl(0 1.2 4n 1.2 5n 0.6)
Vvss VSS 0 0
Vwl WL 0 pwl(0 0 0.2n 0 0.25n 1.2 0.8n 1.2 0.85n 0)
Vrwl RWL 0 pwl(0 0 1.5n 0 1.55n {rwl_level} 3n {rwl_level} 3.05n 0)
Vbl BL 0 pwl(0 {q_level} 4n {q_level} 5n {bl_sleep})
Vblb BLB 0 pwl(0 {blb_level} 4n {blb_level} 5n {blb_sleep})
Vrbl RBL 0 pwl(0 1.2 4n 1.2 5n {rbl_sleep})

.control
set num_threads=1
set states = ( q0 q1 read0 )
set q_levels = ( 0 1.2 0 )
set rwl_levels = ( 0 0 1.2 )
set biases = ( shared bl_high blb_high )
set bl_levels = ( 0.6 1.2 0 )
set blb_levels = ( 0.6 0 1.2 )
set rbl_levels = ( 0.6 1.2 1.2 )
let worst_shared = 0
let worst_tile = 0

foreach s 1 2 3
  foreach b 1 2 3
    alterparam q_level = $q_levels[$s]
    alterparam rwl_level = $rwl_levels[$s]
    alterparam bl_sleep = $bl_levels[$b]
    alterparam blb_sleep = $blb_levels[$b]
    alterparam rbl_sleep = $rbl_levels[$b]
    reset
    tran 0.1n 50.5u 0 0.1n

    * Single time points carry tens of pA of numerical charge movement, so
    * every figure is an average over the last microsecond. The falling VDDA
    * couples G8 below ground and it recovers slowly, so the run lasts as long
    * as the leak bench's wait.
    meas tran i_vdda avg i(vvdda) from=49.5u to=50.5u
    meas tran i_bl avg i(vbl) from=49.5u to=50.5u
    meas tran i_blb avg i(vblb) from=49.5u to=50.5u
    meas tran i_rbl avg i(vrbl) from=49.5u to=50.5u
    meas tran i_wl avg i(vwl) from=49.5u to=50.5u
    meas tran i_rwl avg i(vrwl) from=49.5u to=50.5u
    meas tran i_vss avg i(vvss) from=49.5u to=50.5u
    meas tran v_q find v(xdut.q) at=50.5u
    meas tran v_g9 find v(xdut.g9) at=50.5u
    meas tran v_n find v(xdut.n) at=50.5u

    * DELIVERED CURRENTS
    let vdda_na = -i_vdda * 1e9
    let bl_na = -i_bl * 1e9
    let blb_na = -i_blb * 1e9
    let rbl_na = -i_rbl * 1e9
    let wl_na = -i_wl * 1e9
    let rwl_na = -i_rwl * 1e9
    let vss_na = -i_vss * 1e9
    let total_na = (vdda_na gt 0) * vdda_na + (bl_na gt 0) * bl_na + (blb_na gt 0) * blb_na
    let total_na = total_na + (rbl_na gt 0) * rbl_na + (wl_na gt 0) * wl_na + (rwl_na gt 0) * rwl_na
    let total_na = total_na + (vss_na gt 0) * vss_na
    let q_mv = v_q * 1000
    let g9_mv = v_g9 * 1000
    let n_mv = v_n * 1000

    echo "leak_$states[$s]_$biases[$b]_vdda_na = $&vdda_na"
    echo "leak_$states[$s]_$biases[$b]_bl_na = $&bl_na"
    echo "leak_$states[$s]_$biases[$b]_blb_na = $&blb_na"
    echo "leak_$states[$s]_$biases[$b]_rbl_na = $&rbl_na"
    echo "leak_$states[$s]_$biases[$b]_total_na = $&total_na"
    echo "leak_$states[$s]_$biases[$b]_q_mv = $&q_mv"
    echo "leak_$states[$s]_$biases[$b]_g9_mv = $&g9_mv"
    echo "leak_$states[$s]_$biases[$b]_n_mv = $&n_mv"

    if $b = 1
      if total_na > worst_shared
        let worst_shared = total_na
      end
    else
      if total_na > worst_tile
        let worst_tile = total_na
      end
    end
  end
end

* WORST OF THE THREE STATES
let ratio_pct = 100 * worst_tile / worst_shared
echo "hold_leak_shared_na = $&worst_shared"
echo "hold_leak_tile_na = $&worst_tile"
echo "tile_to_shared_pct = $&ratio_pct"
.endc

.end
