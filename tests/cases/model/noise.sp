noise of the model chain referred to the source voltage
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
noise v(outp, outn) vs lin 2 2k 40k
setplot noise1
print frequency inoise_spectrum
let vn_nv = inoise_spectrum[1] * 1e9
let vn_2k_nv = inoise_spectrum[0] * 1e9
echo "vn_nv = $&vn_nv"
echo "vn_2k_nv = $&vn_2k_nv"
.endc
.end
