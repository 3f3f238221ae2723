recovery of the chain after a 0.5 ms, 100 mV, 40 kHz burst at the source
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* With the default trtol of 7, ngspice stops with a time step too small at ss_cold where
* the chain leaves its low state or comes out of overload; 1 takes shorter steps there.
.option trtol=1
.param burst=100m
VDD vdd 0 {vdd}
* the second sine starts 20 cycles later in antiphase, so the burst ends at a zero crossing
VBURST a mid dc 0 sin(0 {burst} 40k 0.1m)
VSTOP mid b dc 0 sin(0 {-burst} 40k 0.6m)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

.control
set num_threads=1
* Newton from zero finds the chain's dead state, so the operating point is the end of a
* 4 ms power-up transient with a 10 us supply ramp. With trtol=1, steps of 4 us stop the
* power-up at its first point at ff_hot, so this bench keeps steps of 1 us.
optran 0 0 0 1u 4m 10u
tran 0.1u 1.6m 0 0.25u
let vd = v(outp) - v(outn)
let points = length(vd)
let dev = abs(vd - vd[points - 1])
let index = points - 1
while index > 0
  if dev[index] >= 0.05
    break
  end
  let index = index - 1
end
let recover_us = (time[index] - 0.6m) * 1e6
if recover_us < 0
  let recover_us = 0
end
echo "recover_us = $&recover_us"
.endc
.end
