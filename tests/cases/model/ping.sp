ping train through the model chain, 20 ms
.include chain.inc
.include transducer.spice

* Every 4 ms a 0.2 ms, 100 mV transmit burst starts 0.5 ms into the period and a
* 0.5 ms, 0.3 mV echo at 2 ms. Each window edge falls on a zero crossing of the sine.
.param period=4m
.func window(start, stop) {u(time - period*floor(time/period) - start) - u(time - period*floor(time/period) - stop)}

VDD vdd 0 1.2
BPING a b v = sin(2*pi*40k*time) * (100m * window(0.5m, 0.7m) + 0.3m * window(2m, 2.5m))
XSRC a b inp inn transducer
NDUT inp inn outp outn vcm vdd 0 chain
XLOAD outp outn adc_load

.control
pre_osdi tacit_servo.osdi
set num_threads=1
save outp outn a b
tran 0.1u 20m 0 0.25u
let vd = v(outp) - v(outn)
let source = v(a) - v(b)

* last transmit burst, clipped
let tx_top_v = 0
meas tran tx_top_v max vd from=16.5m to=16.7m

* last five cycles of the last echo
let top = 0
let bottom = 0
let source_top = 0
meas tran top max vd from=18.375m to=18.5m
meas tran bottom min vd from=18.375m to=18.5m
meas tran source_top max source from=18.375m to=18.5m
let ping_gain_db = 20 * log10((top - bottom) / 2 / 0.3m)
let source_top_mv = source_top * 1000

echo "ping_gain_db = $&ping_gain_db"
echo "tx_top_v = $&tx_top_v"
echo "source_top_mv = $&source_top_mv"
.endc
.end
