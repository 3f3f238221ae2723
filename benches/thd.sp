distortion of the chain at 1 Vpp differential output and 40 kHz
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 {vdd}
VS a b dc 0 ac 1 sin(0 0.5m 40k 0)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

.control
set num_threads=1
* Newton from zero finds the chain's dead state, so the operating point is the end of a
* 4 ms power-up transient with a 10 us supply ramp. Steps of up to 4 us carry it through
* start-up; the servos need the whole 4 ms to settle to a tenth of a millivolt.
optran 0 0 0 4u 4m 10u
ac lin 1 40k 40k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.5 / gain
alter @vs[sin] = [ 0 $&amplitude 40k 0 ]

* 20 settled cycles after 1 ms; each harmonic's amplitude is the mean of the
* output times a cosine and a sine over the whole cycles
tran 0.05u 1.5m 1m 0.05u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let points = length(vd)
let vd = vd[0, points - 2]
let phase = 2 * pi * 40k * (time[0, points - 2] - 1m)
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
