ac response of the chain from the source voltage
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* the supply ramps from zero for the power-up
VDD vdd 0 pwl(0 0 10u {vdd})
VS a b dc 0 ac 1
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

.control
set num_threads=1
* Newton from zero finds the chain's dead state, and ngspice's own transient operating
* point (optran) stopped in its first steps on the chain with stage 1's sink mirrors. As
* in the offset bench, the chain powers up for 4 ms in transient, which the servos need to
* settle to a tenth of a millivolt, and the deck is read again (run.sp, as the simulation
* folder holds it) with that end state as .nodeset and the supply held at its end value.
save vdd
tran 4u 4m 0 4u
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
wrnodev powerup.ic
shell sh -c "sed '/^.control/,/^.endc/d' run.sp | grep -v -x '.end' > operating.sp"
shell sh -c "sed -n 's/^.ic /.nodeset /p' powerup.ic >> operating.sp"
shell sh -c "echo .end >> operating.sp"
source operating.sp
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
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
