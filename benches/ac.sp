ac response of the chain from the source voltage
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
ac dec 50 10 10meg
let gain = db(v(outp) - v(outn))
let gain_db = -1
let f_high = -1
let f_low = -1
meas ac gain_db find gain at=40k
let corner = gain_db - 3
meas ac f_high when gain=corner fall=1 from=40k
meas ac f_low when gain=corner rise=last to=40k
let f_high_khz = f_high / 1000
let f_low_khz = f_low / 1000
echo "gain_db = $&gain_db"
echo "f_high_khz = $&f_high_khz"
echo "f_low_khz = $&f_low_khz"
.endc
.end
