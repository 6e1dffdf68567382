dido_biquad largest DC input that lp follows, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 0
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

* The input is swept upward from zero and lp is compared with a straight line through its
* value at zero input and at the mean that the rows of the range apply. The figure is the first
* input above that mean where lp leaves the line by 1%. The pin figure is the first input where
* the pin rises 20 mV above its voltage at that mean, which is where the follower runs out.
.control
save v(s_lp) v(iin)
set range = hi
set stop = 600n
set step = 0.5n
let mean = 30n
foreach high 1 0
  if $high = 0
    set range = lo
    set stop = 100n
    set step = 0.1n
    let mean = 3n
    alter vrng dc = 0
  end
  dc ipd 0 $stop $step
  let input = "i-sweep"
  let lp = v(s_lp)
  let lp0 = lp[0]
  meas dc lpm find lp at=$&mean
  meas dc pinm find v(iin) at=$&mean
  let gain = (lpm - lp0)/mean
  let above = input gt mean
  let lp_error = above*abs(lp - lp0 - gain*input)/(gain*input + 1e-18)
  let pin_rise = above*(v(iin) - pinm)
  meas dc lplim when lp_error=0.01 rise=1
  meas dc pinlim when pin_rise=0.02 rise=1
  let lp_na = 1e9*lplim
  let pin_na = 1e9*pinlim
  echo "{$range}_na = $&lp_na"
  echo "pin_{$range}_na = $&pin_na"
  echo "gain_{$range} = $&gain"
end
.endc
.end
