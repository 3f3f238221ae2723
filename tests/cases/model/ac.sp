ac response of the model chain from the source voltage
.include chain.inc
.include transducer.spice

VDD vdd 0 1.2
VS a b dc 0 ac 1
XSRC a b inp inn transducer
NDUT inp inn outp outn vcm vdd 0 chain
XLOAD outp outn adc_load

.control
pre_osdi tacit_servo.osdi
set num_threads=1
op
ac dec 200 10 10meg
let gain = db(v(outp) - v(outn))
let inner = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let phase = 180 / pi * ph(v(outp) - v(outn))
let gain_db = -1
let inner_db = -1
let phase_deg = 0
let phase_2k_deg = 0
let f_high = -1
let f_low = -1
meas ac gain_db find gain at=40k
meas ac inner_db find inner at=40k
meas ac phase_deg find phase at=40k
meas ac phase_2k_deg find phase at=2k
let corner = gain_db - 3
meas ac f_high when gain=corner fall=1 from=40k
meas ac f_low when gain=corner rise=last to=40k
let f_high_khz = f_high / 1000
let f_low_khz = f_low / 1000
echo "gain_db = $&gain_db"
echo "inner_db = $&inner_db"
echo "phase_deg = $&phase_deg"
echo "phase_2k_deg = $&phase_2k_deg"
echo "f_high_khz = $&f_high_khz"
echo "f_low_khz = $&f_low_khz"
.endc
.end
