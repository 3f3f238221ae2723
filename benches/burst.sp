recovery of the chain after a 0.5 ms, 100 mV, 40 kHz burst at the source
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* With the default trtol of 7, ngspice stops with a time step too small at ss_cold where
* the chain leaves its low state or comes out of overload; 1 takes shorter steps there.
.option trtol=1
.param burst=100m
* the chain powers up from zero supply and the burst starts at 2.1 ms, after the wake
* bench's longest settle
VDD vdd 0 pwl(0 0 10u {vdd})
* the second sine starts 20 cycles later in antiphase, so the burst ends at a zero crossing
VBURST a mid dc 0 sin(0 {burst} 40k 2.1m)
VSTOP mid b dc 0 sin(0 {-burst} 40k 2.6m)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

* KLU: the sparse solver's factor time is most of a step on the extracted netlist
.option klu

.control
set num_threads=1
save outp outn
tran 0.1u 3.6m 2m 0.25u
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
let recover_us = (time[index] - 2.6m) * 1e6
if recover_us < 0
  let recover_us = 0
end
echo "recover_us = $&recover_us"
.endc
.end
