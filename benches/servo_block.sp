servo 1 and servo 3 from the bias cell: active resistor conductance, current limit and integrator input common mode
VDD vdd 0 {vdd}
XBIAS vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 vcm bias

* clip levels of stage 3's output in the chain's burst bench at ss_cold
.param clip_low=0.27
.param clip_high={vdd - 0.015}

* Each side is driven 5 mV, 50 mV and 250 mV from VCM in both signs. The integrator has no
* dc feedback of its own, so each level is held twice as long as the steps either side of
* it and measured in the middle, where the servo outputs pass through zero.
VDRIVE drive 0 pwl(0m 0m 0.1m 0m 0.102m 5m 0.2m 5m
+ 0.202m -5m 0.4m -5m 0.402m 5m 0.5m 5m
+ 0.502m 0m 0.55m 0m 0.552m -5m 0.65m -5m
+ 0.652m 5m 0.85m 5m 0.852m -5m 0.95m -5m
+ 0.952m 0m 1m 0m 1.002m 50m 1.1m 50m
+ 1.102m -50m 1.3m -50m 1.302m 50m 1.4m 50m
+ 1.402m 0m 1.45m 0m 1.452m -50m 1.55m -50m
+ 1.552m 50m 1.75m 50m 1.752m -50m 1.85m -50m
+ 1.852m 0m 1.9m 0m 1.902m 250m 2m 250m
+ 2.002m -250m 2.2m -250m 2.202m 250m 2.3m 250m
+ 2.302m 0m 2.35m 0m 2.352m -250m 2.45m -250m
+ 2.452m 250m 2.65m 250m 2.652m -250m 2.75m -250m
+ 2.752m 0m)

* 40 kHz burst of 250 mV a side from 3 ms, 20 cycles
VBURST burst 0 dc 0 sin(0 250m 40k 3m)

* clipped burst from 4 ms, 20 cycles: each side swings between the stage output's clip
* levels, whose mean sits well above VCM
VCLIP clip 0 pulse(0 1 4m 1u 1u 11.5u 25u)

* the clipped burst is blended in and out over 1 us, because a step in a behavioural
* source stops ngspice with a time step too small at ss_cold_high
VBLEND blend 0 pulse(0 1 3.998m 1u 1u 0.5m 10m)
BSP sp 0 v = (1 - v(blend)) * (v(vcm) + v(drive) + v(burst) * (time < 3.5m))
+ + v(blend) * ({clip_low} + ({clip_high} - {clip_low}) * v(clip))
BSN sn 0 v = (1 - v(blend)) * (v(vcm) - v(drive) - v(burst) * (time < 3.5m))
+ + v(blend) * ({clip_high} - ({clip_high} - {clip_low}) * v(clip))

* stage summing nodes, a virtual ground at VCM
BVG vg 0 v = v(vcm)

* servo 1 with stage 1's injection resistors
VS1P sp s1p 0
VS1N sn s1n 0
XS1 s1p s1n op1 on1 vcm ib1 vdd 0 servo
XRJ1P op1 vg 0 rppd w=0.5u l=803.2u
XRJ1N on1 vg 0 rppd w=0.5u l=803.2u

* servo 3 with stage 3's
VS3P sp s3p 0
VS3N sn s3n 0
XS3 s3p s3n op3 on3 vcm ib2 vdd 0 servo ratio=2 tail=1 rs_length=3.2u cs_width=44.72u
XRJ3P op3 vg 0 rppd w=0.5u l=4017u
XRJ3N on3 vg 0 rppd w=0.5u l=4017u

.control
set num_threads=1
* Newton from zero finds the bias cell's dead state, so the operating point is a
* 2 ms power-up transient with a 10 us supply ramp
optran 0 0 0 1u 2m 10u
save sp sn vcm vs1p#branch vs3p#branch xs1.ap xs1.an xs3.ap xs3.an
+ xs1.xnet.xrp.g xs3.xnet.xrp.g op1 on1 op3 on3
tran 0.2u 4.8m 0 0.5u

let failed = 0

foreach servo 1 3
  let isrc = i(vs{$servo}p)
  let vres = v(sp) - v(xs{$servo}.ap)
  let cm_size = abs((v(xs{$servo}.ap) + v(xs{$servo}.an)) / 2 - v(vcm))
  let output = v(op{$servo}) - v(on{$servo})

  * each measure starts from a value that no run gives, so a failed one is caught
  * rather than left holding the other servo's figure
  foreach name ismall_neg vsmall_neg ismall_pos vsmall_pos imid_neg vmid_neg imid_pos vmid_pos ilimit_neg ilimit_pos gate cm_burst cm_clip cm_after out_start out_end
    let $name = 1e30
  end

  * plateaus
  meas tran ismall_neg avg isrc from=0.25m to=0.35m
  meas tran vsmall_neg avg vres from=0.25m to=0.35m
  meas tran ismall_pos avg isrc from=0.7m to=0.8m
  meas tran vsmall_pos avg vres from=0.7m to=0.8m
  meas tran imid_neg avg isrc from=1.15m to=1.25m
  meas tran vmid_neg avg vres from=1.15m to=1.25m
  meas tran imid_pos avg isrc from=1.6m to=1.7m
  meas tran vmid_pos avg vres from=1.6m to=1.7m
  meas tran ilimit_neg avg isrc from=2.05m to=2.15m
  meas tran ilimit_pos avg isrc from=2.5m to=2.6m
  meas tran gate avg v(xs{$servo}.xnet.xrp.g) from=0.05m to=0.1m

  * integrator input common mode against VCM: its peak over the last cycles of the
  * sine burst and over the clipped burst, and 0.1 ms after the clipped one
  meas tran cm_burst max cm_size from=3.4m to=3.5m
  meas tran cm_clip max cm_size from=4m to=4.5m
  meas tran cm_after find cm_size at=4.6m

  * servo output moved by the clipped burst, whose mean is zero
  meas tran out_start find output at=4m
  meas tran out_end find output at=4.5m

  foreach name ismall_neg vsmall_neg ismall_pos vsmall_pos imid_neg vmid_neg imid_pos vmid_pos ilimit_neg ilimit_pos gate cm_burst cm_clip cm_after out_start out_end
    if $name = 1e30
      echo "measure $name failed for servo $servo"
      let failed = 1
    end
  end

  let g_small = (ismall_pos - ismall_neg) / (vsmall_pos - vsmall_neg)
  let loss_pos = 100 * (1 - imid_pos / vmid_pos / g_small)
  let loss_neg = 100 * (1 - imid_neg / vmid_neg / g_small)
  let loss_pct = abs(loss_pos)
  if abs(loss_neg) > loss_pct
    let loss_pct = abs(loss_neg)
  end
  let rs_mohm = 1e-6 / g_small
  let limit_na = (ilimit_pos - ilimit_neg) / 2 * 1e9
  let limit_asym_pct = 100 * abs(ilimit_pos + ilimit_neg) / ((ilimit_pos - ilimit_neg) / 2)
  let gate_mv = gate * 1e3
  let cm_burst_mv = cm_burst * 1e3
  let cm_clip_mv = cm_clip * 1e3
  let cm_after_mv = cm_after * 1e3
  let walk_mv = abs(out_end - out_start) * 1e3
  let loss_pos_pct = loss_pos
  let loss_neg_pct = loss_neg
  echo "servo{$servo}_rs_mohm = $&rs_mohm"
  echo "servo{$servo}_loss_pct = $&loss_pct"
  echo "servo{$servo}_loss_pos_pct = $&loss_pos_pct"
  echo "servo{$servo}_loss_neg_pct = $&loss_neg_pct"
  echo "servo{$servo}_limit_na = $&limit_na"
  echo "servo{$servo}_limit_asym_pct = $&limit_asym_pct"
  echo "servo{$servo}_gate_mv = $&gate_mv"
  echo "servo{$servo}_cm_burst_mv = $&cm_burst_mv"
  echo "servo{$servo}_cm_clip_mv = $&cm_clip_mv"
  echo "servo{$servo}_cm_after_mv = $&cm_after_mv"
  echo "servo{$servo}_clip_walk_mv = $&walk_mv"
end

* a failed measure voids the run: ngspice stops on the unknown vector
if failed > 0
  let void = measure_failed
end
.endc
.end
