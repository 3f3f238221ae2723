noise of the chain at 40 kHz referred to the source voltage
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 {vdd}
VS a b dc 0 ac 1
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

.control
set num_threads=1
* Newton from zero finds the chain's dead state, so the operating point is the end of a
* 4 ms power-up transient with a 10 us supply ramp. Steps of up to 4 us carry it through
* start-up; the servos need the whole 4 ms to settle to a tenth of a millivolt.
optran 0 0 0 4u 4m 10u
noise v(outp,outn) VS lin 3 39k 41k
setplot noise1
let vn = inoise_spectrum[1] * 1e9
echo "vn_nv = $&vn"

* the density from 100 Hz to 1 MHz, for the datasheet's curve
noise v(outp,outn) VS dec 10 100 1meg
setplot noise3
wrdata noise.dat inoise_spectrum
.endc
.end
