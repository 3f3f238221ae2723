distortion of the chain at 1 Vpp differential output and 40 kHz
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* The chain powers up from zero supply, then the tone starts at 2 ms, after the wake
* bench's longest settle. 0.515 mV at the source is at least 1 Vpp at the output at every
* corner (the gain at 40 kHz is 59.8 to 60.0 dB), and the bench prints what it reached.
VDD vdd 0 pwl(0 0 10u {vdd})
VS a b dc 0 sin(0 0.515m 40k 2m)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

* KLU: the sparse solver's factor time is most of a step on the extracted netlist
.option klu

.control
set num_threads=1
save outp outn

* 20 cycles after 1 ms of the tone; each harmonic's amplitude is the mean of the output
* times a cosine and a sine over the whole cycles
tran 0.05u 3.5m 3m 0.25u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let points = length(vd)
let vd = vd[0, points - 2]
let phase = 2 * pi * 40k * (time[0, points - 2] - 3m)
let fundamental = 2 * sqrt(mean(vd * cos(phase))^2 + mean(vd * sin(phase))^2)
let power = 0
let order = 2
while order <= 6
  let power = power + 4 * (mean(vd * cos(order * phase))^2 + mean(vd * sin(order * phase))^2)
  let order = order + 1
end
let thd_db = 10 * log10(power) - 20 * log10(fundamental)
let vpp = 2 * fundamental
echo "vpp = $&vpp"
echo "thd_db = $&thd_db"
.endc
.end
