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
* Newton from zero finds the chain's dead state, so the first operating point is
* a 4 ms power-up transient with a 10 us supply ramp, and so is every later one
optran 0 0 0 1u 4m 10u
op
ac lin 1 40k 40k
let gain = mag(v(outp) - v(outn))
let amplitude = 0.5 / gain
alter @vs[sin] = [ 0 $&amplitude 40k 0 ]

* 20 settled cycles after 1 ms, a 2 kHz bin grid with the harmonics on bins
set specwindow=none
tran 0.05u 1.5m 1m 0.05u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
fft vd
let spectrum = mag(vd)
let fundamental = spectrum[20]
let harmonics = sqrt(spectrum[40]^2 + spectrum[60]^2 + spectrum[80]^2 + spectrum[100]^2 + spectrum[120]^2)
let thd_db = 20 * log10(harmonics / fundamental)
let peak_to_peak = 2 * fundamental
echo "vpp = $&peak_to_peak"
echo "thd_db = $&thd_db"
.endc
.end
