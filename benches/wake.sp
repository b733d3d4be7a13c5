wake: first read of arr8x8 after the array supply returns from 0.6 V, from the settled sleep and after a read 1 and a rewrite

* Four runs, each ending in one first read after SLEEP falls: row 0 and row 7 (far = 0 or 1), each from
* the DC point with SLEEP high (dc = 1) and from the history read, rewrite to the inverse without a read,
* sleep (dc = 0). In every run the tested row holds 0 in four columns and 1 in the other four.

* DATASHEET TIMING
* wake_time runs from SLEEP falling at half swing to the first precharge, least_sleep from SLEEP rising to
* SLEEP falling. The first read is a 0.9 ns precharge, then RWL for the read window.
.param wake_time=2n
.param least_sleep=15n
.param read_window=5n
.param edge=50p

* CASE
.param dc=1
.param far=0
.param bisect=0
.csparam bisect={bisect}
.csparam datasheet_wake={wake_time}

* TIMELINE
* The history's read runs from 1.5 ns, its rewrite from 7 ns, and SLEEP rises at 9.5 ns. A run from the DC
* point sleeps from the start to the same fall.
.param sleep_rise=9.5n
.param sleep_fall={sleep_rise + least_sleep}
.param first={sleep_fall + edge / 2 + wake_time}
.param read={first + 0.9n}
.param stop={read + read_window + 1.5n}
.param near_on={vdd * (1 - far)}
.param far_on={vdd * far}
.param history={vdd * (1 - dc)}

* SUPPLIES
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vvss VSS 0 0

* INPUTS
Vsleep SLEEP 0 pwl(0 {vdd * dc} {sleep_rise} {vdd * dc} {sleep_rise + edge} {vdd}
+ {sleep_fall} {vdd} {sleep_fall + edge} 0)
Vpre_n PRE_N 0 pwl(0 {vdd * dc} 1.35n {vdd * dc} 1.4n {vdd} 6.6n {vdd} 6.65n {vdd * dc} 8.95n {vdd * dc} 9n {vdd}
+ {first} {vdd} {first + edge} 0 {read - 0.1n - edge} 0 {read - 0.1n} {vdd}
+ {read + read_window + 0.1n} {vdd} {read + read_window + 0.1n + edge} 0)
Vwl0 WL0 0 pwl(0 0 7.5n 0 7.55n {near_on * (1 - dc)} 8.5n {near_on * (1 - dc)} 8.55n 0)
Vwl7 WL7 0 pwl(0 0 7.5n 0 7.55n {far_on * (1 - dc)} 8.5n {far_on * (1 - dc)} 8.55n 0)
Vwl_other WL_OTHER 0 0
Vrwl0 RWL0 0 pwl(0 0 1.5n 0 1.55n {near_on * (1 - dc)} 6.5n {near_on * (1 - dc)} 6.55n 0
+ {read} 0 {read + edge} {near_on} {read + read_window} {near_on} {read + read_window + edge} 0)
Vrwl7 RWL7 0 pwl(0 0 1.5n 0 1.55n {far_on * (1 - dc)} 6.5n {far_on * (1 - dc)} 6.55n 0
+ {read} 0 {read + edge} {far_on} {read + read_window} {far_on} {read + read_window + edge} 0)
Vrwl_other RWL_OTHER 0 0

* DATA
* Row 0 starts on 0x55 and row 7 on 0xAA. DIN holds the tested row's word until the rewrite at 7 ns and its
* inverse after it.
Vdata_even DATA_EVEN 0 pwl(0 {near_on} 7n {near_on} 7.05n {far_on})
Vdata_odd DATA_ODD 0 pwl(0 {far_on} 7n {far_on} 7.05n {near_on})
Vdin0 DIN0 DATA_EVEN 0
Vdin1 DIN1 DATA_ODD 0
Vdin2 DIN2 DATA_EVEN 0
Vdin3 DIN3 DATA_ODD 0
Vdin4 DIN4 DATA_EVEN 0
Vdin5 DIN5 DATA_ODD 0
Vdin6 DIN6 DATA_EVEN 0
Vdin7 DIN7 DATA_ODD 0

* TILE
* 5 fF on each DOUT stands for the user's input.
Xdut WL7 WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL_OTHER WL0
+ RWL7 RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL_OTHER RWL0
+ DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 PRE_N
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 SLEEP VDD VRET VSS arr8x8
Cdout0 DOUT0 0 5f
Cdout1 DOUT1 0 5f
Cdout2 DOUT2 0 5f
Cdout3 DOUT3 0 5f
Cdout4 DOUT4 0 5f
Cdout5 DOUT5 0 5f
Cdout6 DOUT6 0 5f
Cdout7 DOUT7 0 5f

* STARTING POINT
* G8, G9 and N float on leakage in the DC point with SLEEP high, so Newton gets 500 iterations and 10 uV.
.option itl1=500 vntol=1e-5
.param q_high={vdd - (vdd - 0.6) * dc}
.nodeset v(xdut.xsw.gh)={vdd * dc} v(xdut.xsw.gr)={vdd * (1 - dc)}
.nodeset v(xdut.rbl[0])={vdd} v(xdut.rbl[1])={vdd} v(xdut.rbl[2])={vdd} v(xdut.rbl[3])={vdd}
+ v(xdut.rbl[4])={vdd} v(xdut.rbl[5])={vdd} v(xdut.rbl[6])={vdd} v(xdut.rbl[7])={vdd}

* A checkerboard, even rows on 0x55 and odd rows on 0xAA, held by .ic on Q and QB alone.
.ic v(xdut.xr0c0.q)={q_high} v(xdut.xr0c0.qb)=0 v(xdut.xr0c1.q)=0 v(xdut.xr0c1.qb)={q_high} v(xdut.xr0c2.q)={q_high} v(xdut.xr0c2.qb)=0 v(xdut.xr0c3.q)=0 v(xdut.xr0c3.qb)={q_high}
+ v(xdut.xr0c4.q)={q_high} v(xdut.xr0c4.qb)=0 v(xdut.xr0c5.q)=0 v(xdut.xr0c5.qb)={q_high} v(xdut.xr0c6.q)={q_high} v(xdut.xr0c6.qb)=0 v(xdut.xr0c7.q)=0 v(xdut.xr0c7.qb)={q_high}
.ic v(xdut.xr1c0.q)=0 v(xdut.xr1c0.qb)={q_high} v(xdut.xr1c1.q)={q_high} v(xdut.xr1c1.qb)=0 v(xdut.xr1c2.q)=0 v(xdut.xr1c2.qb)={q_high} v(xdut.xr1c3.q)={q_high} v(xdut.xr1c3.qb)=0
+ v(xdut.xr1c4.q)=0 v(xdut.xr1c4.qb)={q_high} v(xdut.xr1c5.q)={q_high} v(xdut.xr1c5.qb)=0 v(xdut.xr1c6.q)=0 v(xdut.xr1c6.qb)={q_high} v(xdut.xr1c7.q)={q_high} v(xdut.xr1c7.qb)=0
.ic v(xdut.xr2c0.q)={q_high} v(xdut.xr2c0.qb)=0 v(xdut.xr2c1.q)=0 v(xdut.xr2c1.qb)={q_high} v(xdut.xr2c2.q)={q_high} v(xdut.xr2c2.qb)=0 v(xdut.xr2c3.q)=0 v(xdut.xr2c3.qb)={q_high}
+ v(xdut.xr2c4.q)={q_high} v(xdut.xr2c4.qb)=0 v(xdut.xr2c5.q)=0 v(xdut.xr2c5.qb)={q_high} v(xdut.xr2c6.q)={q_high} v(xdut.xr2c6.qb)=0 v(xdut.xr2c7.q)=0 v(xdut.xr2c7.qb)={q_high}
.ic v(xdut.xr3c0.q)=0 v(xdut.xr3c0.qb)={q_high} v(xdut.xr3c1.q)={q_high} v(xdut.xr3c1.qb)=0 v(xdut.xr3c2.q)=0 v(xdut.xr3c2.qb)={q_high} v(xdut.xr3c3.q)={q_high} v(xdut.xr3c3.qb)=0
+ v(xdut.xr3c4.q)=0 v(xdut.xr3c4.qb)={q_high} v(xdut.xr3c5.q)={q_high} v(xdut.xr3c5.qb)=0 v(xdut.xr3c6.q)=0 v(xdut.xr3c6.qb)={q_high} v(xdut.xr3c7.q)={q_high} v(xdut.xr3c7.qb)=0
.ic v(xdut.xr4c0.q)={q_high} v(xdut.xr4c0.qb)=0 v(xdut.xr4c1.q)=0 v(xdut.xr4c1.qb)={q_high} v(xdut.xr4c2.q)={q_high} v(xdut.xr4c2.qb)=0 v(xdut.xr4c3.q)=0 v(xdut.xr4c3.qb)={q_high}
+ v(xdut.xr4c4.q)={q_high} v(xdut.xr4c4.qb)=0 v(xdut.xr4c5.q)=0 v(xdut.xr4c5.qb)={q_high} v(xdut.xr4c6.q)={q_high} v(xdut.xr4c6.qb)=0 v(xdut.xr4c7.q)=0 v(xdut.xr4c7.qb)={q_high}
.ic v(xdut.xr5c0.q)=0 v(xdut.xr5c0.qb)={q_high} v(xdut.xr5c1.q)={q_high} v(xdut.xr5c1.qb)=0 v(xdut.xr5c2.q)=0 v(xdut.xr5c2.qb)={q_high} v(xdut.xr5c3.q)={q_high} v(xdut.xr5c3.qb)=0
+ v(xdut.xr5c4.q)=0 v(xdut.xr5c4.qb)={q_high} v(xdut.xr5c5.q)={q_high} v(xdut.xr5c5.qb)=0 v(xdut.xr5c6.q)=0 v(xdut.xr5c6.qb)={q_high} v(xdut.xr5c7.q)={q_high} v(xdut.xr5c7.qb)=0
.ic v(xdut.xr6c0.q)={q_high} v(xdut.xr6c0.qb)=0 v(xdut.xr6c1.q)=0 v(xdut.xr6c1.qb)={q_high} v(xdut.xr6c2.q)={q_high} v(xdut.xr6c2.qb)=0 v(xdut.xr6c3.q)=0 v(xdut.xr6c3.qb)={q_high}
+ v(xdut.xr6c4.q)={q_high} v(xdut.xr6c4.qb)=0 v(xdut.xr6c5.q)=0 v(xdut.xr6c5.qb)={q_high} v(xdut.xr6c6.q)={q_high} v(xdut.xr6c6.qb)=0 v(xdut.xr6c7.q)=0 v(xdut.xr6c7.qb)={q_high}
.ic v(xdut.xr7c0.q)=0 v(xdut.xr7c0.qb)={q_high} v(xdut.xr7c1.q)={q_high} v(xdut.xr7c1.qb)=0 v(xdut.xr7c2.q)=0 v(xdut.xr7c2.qb)={q_high} v(xdut.xr7c3.q)={q_high} v(xdut.xr7c3.qb)=0
+ v(xdut.xr7c4.q)=0 v(xdut.xr7c4.qb)={q_high} v(xdut.xr7c5.q)={q_high} v(xdut.xr7c5.qb)=0 v(xdut.xr7c6.q)=0 v(xdut.xr7c6.qb)={q_high} v(xdut.xr7c7.q)={q_high} v(xdut.xr7c7.qb)=0

* STEP CONTROL
* With a 1 ns step the history run of row 7 at sf_m40 stopped on a timestep too small for some wake times,
* and gear integration moved entry_ns and dout_dc_ns by 15 % against a 20 ps step. The 0.1 ns step stays
* within 4 % of that reference at sf_m40 (vdda_up_ns, the largest) and costs about 40 % more.
.tran 10p {stop} 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BISECTION
* make wake sets bisect = 1. A start of the first read then passes when VDDA is back within 20 mV of VDD
* at the first precharge and all four runs read their row right. The datasheet's wake time is tried first,
* then 0 if it passes, or 20 ns if it fails, which must pass. The start is then halved down to 0.1 ns
* between the last start that failed and the first that passed, and the four runs below are made at the
* start found. A run's expected DOUT is the tested row's word: 0x55 on row 0 and 0xAA on row 7 from the DC
* point, the inverse after the history's rewrite.
if bisect = 1
  let low = 0
  let high = 20e-9
  let trial = datasheet_wake
  let phase = 0
  let searching = 1
  while searching = 1
    let failed = 0
    foreach start 1 0
      foreach side 0 1
        if failed = 0
          alterparam wake_time = $&trial
          alterparam dc = $start
          alterparam far = $side
          reset
          run
          meas tran sleep_end when v(sleep)=0.6 fall=last
          let first_access = sleep_end + trial
          let reached = time[length(time) - 1]
          if reached lt first_access + 7.3e-9
            echo wake: a run of the bisection stopped before its end
            quit 1
          end
          meas tran vdda_first find v(xdut.vdda) at=$&first_access
          meas tran vdd_first find v(vdd) at=$&first_access
          if vdda_first lt vdd_first - 0.02
            let failed = 1
          end
          if $side = 0
            meas tran read_end when v(rwl0)=0.6 fall=last
          else
            meas tran read_end when v(rwl7)=0.6 fall=last
          end
          let even = $side
          if $start = 1
            let even = 1 - $side
          end
          meas tran d0 find v(dout0) at=$&read_end
          meas tran d1 find v(dout1) at=$&read_end
          meas tran d2 find v(dout2) at=$&read_end
          meas tran d3 find v(dout3) at=$&read_end
          meas tran d4 find v(dout4) at=$&read_end
          meas tran d5 find v(dout5) at=$&read_end
          meas tran d6 find v(dout6) at=$&read_end
          meas tran d7 find v(dout7) at=$&read_end
          let got_even = (d0 gt 0.6) + (d2 gt 0.6) + (d4 gt 0.6) + (d6 gt 0.6)
          let got_odd = (d1 gt 0.6) + (d3 gt 0.6) + (d5 gt 0.6) + (d7 gt 0.6)
          if got_even ne 4 * even
            let failed = 1
          end
          if got_odd ne 4 * (1 - even)
            let failed = 1
          end
          destroy all
        end
      end
    end
    if phase = 0
      if failed = 1
        let low = trial
        let trial = high
        let phase = 3
      else
        let high = trial
        let trial = 0
        let phase = 1
      end
    else
      if phase = 3
        if failed = 1
          echo wake: the first read fails with a start 20 ns after SLEEP falls
          quit 1
        end
        let phase = 2
      else
        if phase = 1
          if failed = 0
            let high = 0
            let searching = 0
          else
            let phase = 2
          end
        else
          if failed = 1
            let low = trial
          else
            let high = trial
          end
        end
      end
      if phase = 2
        if high - low > 0.1e-9
          let trial = (low + high) / 2
        else
          let searching = 0
        end
      end
    end
  end
  alterparam wake_time = $&high
  let wake_start_ns = high * 1e9
  echo "wake_start_ns = $&wake_start_ns"
end

* RUNS
foreach start 1 0
  foreach side 0 1
    alterparam dc = $start
    alterparam far = $side
    reset
    run
    let vdda = v(xdut.vdda)
    let q0c0 = v(xdut.xr0c0.q)
    let q0c1 = v(xdut.xr0c1.q)
    let q0c2 = v(xdut.xr0c2.q)
    let q0c3 = v(xdut.xr0c3.q)
    let q0c4 = v(xdut.xr0c4.q)
    let q0c5 = v(xdut.xr0c5.q)
    let q0c6 = v(xdut.xr0c6.q)
    let q0c7 = v(xdut.xr0c7.q)
    let q7c0 = v(xdut.xr7c0.q)
    let q7c1 = v(xdut.xr7c1.q)
    let q7c2 = v(xdut.xr7c2.q)
    let q7c3 = v(xdut.xr7c3.q)
    let q7c4 = v(xdut.xr7c4.q)
    let q7c5 = v(xdut.xr7c5.q)
    let q7c6 = v(xdut.xr7c6.q)
    let q7c7 = v(xdut.xr7c7.q)
    wrdata wake_{$start}_{$side}.dat v(sleep) v(pre_n) v(vdd) v(vret) vdda v(wl0) v(wl7) v(rwl0) v(rwl7)
    + v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
    + v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
    + q0c0 q0c1 q0c2 q0c3 q0c4 q0c5 q0c6 q0c7
    + q7c0 q7c1 q7c2 q7c3 q7c4 q7c5 q7c6 q7c7
    destroy all
  end
end
.endc

.end
