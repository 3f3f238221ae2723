echo of 0.3 mV peak at 40 kHz through the chain in transient
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* The chain powers up from zero supply and the echo starts at 2.1 ms, after the wake
* bench's longest settle.
VDD vdd 0 pwl(0 0 10u {vdd})
VS a b dc 0 sin(0 0.3m 40k 2.1m)
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

* KLU: the sparse solver's factor time is most of a step on the extracted netlist
.option klu

.control
set num_threads=1
save outp outn

* the servos settle within a few of their 100 us time constants, so only
* the last five cycles of the 1 ms burst are measured
tran 0.1u 3.1m 2.9m 0.25u
let out = v(outp) - v(outn)
let top = 0
let bottom = 0
meas tran top max out from=2.975m to=3.1m
meas tran bottom min out from=2.975m to=3.1m
let amplitude = (top - bottom) / 2
let gain_db = 20 * log10(amplitude / 0.3m)
echo "gain_db = $&gain_db"
.endc
.end
