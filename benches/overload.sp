dido_biquad tenfold overload of the input, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

* An in-range step, then 300 nA above the mean for 290 us, then back to the level before the
* overload. The photodiode's shunt goes to ground, so nothing but the follower holds the pin.
.param rng_level={vdd} imean=30n istep=30n iover=300n
.param tstep=30u tover=130u tback=420u
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin pwl(0 {imean} {tstep} {imean} {tstep+10n} {imean+istep} {tover} {imean+istep}
+ {tover+10n} {imean+iover} {tback} {imean+iover} {tback+10n} {imean+istep})
xref vaux iref ptat_ref
xpd iin 0 photodiode
rrng rngd rng 1k
xdut vdd 0 iin rng iref lp bp hp br ap 0 dido_biquad

xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage

* lp is judged against its level over the last 10 us before the overload, in a band of 2% of
* the in-range step, both for the step's settling and for the recovery after the overload
.control
save v(s_lp) v(iin) v(vdd)
set range = hi
let step = 30n
let t_step = 30u
let t_over = 130u
let t_back = 420u
let t_end = 560u
let t_max = 0.1u
foreach high 1 0
  if $high = 0
    set range = lo
    let step = 3n
    let t_step = 50u
    let t_over = 650u
    let t_back = 940u
    let t_end = 1640u
    let t_max = 0.5u
    alterparam rng_level = 0
    alterparam imean = 3n
    alterparam istep = 3n
    alterparam tstep = 50u
    alterparam tover = 650u
    alterparam tback = 940u
    reset
  end
  tran $&t_max $&t_end 0 $&t_max

  let lp = v(s_lp)
  let band = 0.02*step
  let t_level = t_over - 10u
  meas tran level avg lp from=$&t_level to=$&t_over
  let t_end_step = t_over - 40u
  let t_end_back = t_end - 40u
  let deviation = abs(lp - level)
  meas tran before max deviation from=$&t_end_step to=$&t_over
  meas tran after max deviation from=$&t_end_back to=$&t_end
  let in_step = (time gt t_step)*(time lt t_over)*(deviation - band)
  let in_back = (time gt t_back)*(deviation - band)
  let settled = vecmax(time*(in_step gt 0))
  let recovered = vecmax(time*(in_back gt 0))
  meas tran pin_peak max v(iin) from=$&t_over to=$&t_back

  echo "pin_{$range}_v = $&pin_peak"
  let margin_mv = 1000*(v(vdd)[0] - pin_peak)
  echo "pin_margin_{$range}_mv = $&margin_mv"
  if before < band
    if after < band
      let settle_us = 1e6*(settled - t_step)
      let recover_us = 1e6*(recovered - t_back)
      let ratio = recover_us/settle_us
      echo "settle_{$range}_us = $&settle_us"
      echo "recover_{$range}_us = $&recover_us"
      echo "recover_ratio_{$range} = $&ratio"
    end
  end
end
.endc
.end
