the model chain built from single stages and servos
.include chain.inc
.include blocks.inc
.include transducer.spice

VDD vdd 0 1.2
VCM vcm 0 0.6
VS a b dc 0 ac 1
XSRC a b inp inn transducer
NSTAGE1 inp inn out1p out1n servo1p servo1n vcm stage1
NSERVO1 out1p out1n servo1p servo1n vcm servo1
NSTAGE2 out1p out1n out2p out2n servo2p servo2n vcm stage2
NSERVO2 out2p out2n servo2p servo2n vcm servo2
NSTAGE3 out2p out2n outp outn servo3p servo3n vcm stage3
NSERVO3 outp outn servo3p servo3n vcm servo3
XLOAD outp outn adc_load

.control
pre_osdi tacit_servo.osdi
set num_threads=1
op
ac dec 200 10 10meg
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

alter vs dc = 10m
op
let pos_mv = (v(outp) - v(outn)) * 1000
echo "pos_mv = $&pos_mv"
alter vs dc = -10m
op
let neg_mv = (v(outp) - v(outn)) * 1000
echo "neg_mv = $&neg_mv"
.endc
.end
