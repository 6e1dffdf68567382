dido_biquad start-up with the canceller on and the largest mean already applied, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

* The supply, and acl with it, rises from zero in 20 us while the photodiode already carries the
* largest mean and the full-scale tone at f0. The band-pass amplitude at the end of the record is
* compared with that of the same record started from the operating point.
.param rng_on=1 imean=2u ipeak=30n ftone=100k tramp=20u ramp=1
vdd vdd 0 pwl(0 {(1-ramp)*vdd} {tramp} {vdd})
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
brng rngd 0 v={rng_on}*v(vdd)
ipd vaux iin dc {imean} sin({imean} {ipeak} {ftone})
xref vaux iref ptat_ref
xpd vaux iin photodiode
rrng rngd rng 1k
racl vdd acl 1k
xdut vdd 0 iin rng iref lp bp hp br ap acl dido_biquad

xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage

.control
set wr_singlescale
set wr_vecnames
foreach high 1 0
  set range = hi
  set step = 0.1u
  set stop = 1.5m
  let f_tone = 100k
  if $high = 0
    set range = lo
    set step = 1u
    set stop = 15m
    let f_tone = 10k
    alterparam rng_on = 0
    alterparam imean = 0.2u
    alterparam ipeak = 3n
    alterparam ftone = 10k
  end
  foreach ramp 0 1
    alterparam ramp = $ramp
    reset
    save v(s_bp)
    tran $step $stop 0 $step
    linearize v(s_bp)
    let ftone = 0*time + f_tone
    wrdata start_{$range}_{$ramp}.txt v(s_bp) ftone
    destroy all
  end
end
.endc
.end
