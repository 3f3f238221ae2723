echo of 0.3 mV peak at 40 kHz through the chain in transient
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 {vdd}
VS a b dc 0 sin(0 0.3m 40k 100u)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

.control
set num_threads=1
* Newton from zero finds the chain's dead state, so the operating point is the end of a
* 4 ms power-up transient with a 10 us supply ramp. Steps of up to 4 us carry it through
* start-up; the servos need the whole 4 ms to settle to a tenth of a millivolt.
optran 0 0 0 4u 4m 10u
* the servos settle within a few of their 100 us time constants, so only
* the last five cycles of the 1 ms burst are measured
tran 0.1u 1.1m 0 0.25u
let out = v(outp) - v(outn)
let top = 0
let bottom = 0
meas tran top max out from=0.975m to=1.1m
meas tran bottom min out from=0.975m to=1.1m
let amplitude = (top - bottom) / 2
let gain_db = 20 * log10(amplitude / 0.3m)
echo "gain_db = $&gain_db"
.endc
.end
