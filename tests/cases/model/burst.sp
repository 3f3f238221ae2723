clipping and recovery of the model chain after a 0.5 ms, 100 mV, 40 kHz burst
.include chain.inc
.include transducer.spice

VDD vdd 0 1.2
* the second sine starts 20 cycles later in antiphase, so the burst ends at a zero crossing
VBURST a mid dc 0 sin(0 100m 40k 0.1m)
VSTOP mid b dc 0 sin(0 -100m 40k 0.6m)
XSRC a b inp inn transducer
NDUT inp inn outp outn vcm vdd 0 chain
XLOAD outp outn adc_load

.control
pre_osdi tacit_servo.osdi
set num_threads=1
tran 0.1u 1.6m 0 0.25u
let vd = v(outp) - v(outn)
let side = v(outp) - v(vcm)
let top_v = -1
let bottom_v = 1
meas tran top_v max side from=0.2m to=0.6m
meas tran bottom_v min side from=0.2m to=0.6m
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
let final_mv = vd[points - 1] * 1000
echo "top_v = $&top_v"
echo "bottom_v = $&bottom_v"
echo "recover_us = $&recover_us"
echo "final_mv = $&final_mv"
.endc
.end
