noise of the chain at 40 kHz referred to the source voltage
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
