output offset of the model chain with 10 mV at the source in both signs
.include chain.inc
.include transducer.spice

VDD vdd 0 1.2
VS a b dc 10m
XSRC a b inp inn transducer
NDUT inp inn outp outn vcm vdd 0 chain
XLOAD outp outn adc_load

.control
pre_osdi tacit_servo.osdi
set num_threads=1
op
let pos_mv = (v(outp) - v(outn)) * 1000
let vcm_v = v(vcm)
echo "pos_mv = $&pos_mv"
echo "vcm_v = $&vcm_v"
alter vs dc = -10m
op
let neg_mv = (v(outp) - v(outn)) * 1000
echo "neg_mv = $&neg_mv"
.endc
.end
