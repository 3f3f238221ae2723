wake of the chain after a 10 ms supply ramp, with 10 mV of source offset and the transducer floating
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* trtol=1 as in wake_slow: with the default of 7, ngspice stops with a time step too small
* where a stage relaxation-oscillates
.option trtol=1
VDD vdd 0 pwl(0 0 10m {vdd})
VS a b dc 10m
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

* replica of the bias cell's RB (XRB, kept equal to it), to read the reference current
* from the voltage across RB
XRBREF rbtop 0 0 rppd w=1u l=37u b=5
VRBREF rbtop 0 0.1

* KLU: the sparse solver's factor time is most of a step on the extracted netlist
.option klu

.control
set num_threads=1
save vdd outp outn vcm xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.xbias.nr vrbref#branch
save xdut.xs1.xamp_detect xdut.xs2.xamp.detect xdut.xs3.xamp.detect
* steps of 1 us or less resolve a relaxation of 400 kHz during the ramp
tran 1u 13m 0 1u

* settled when the chain ends in its operating state: bias on, every stage's
* output common mode within 50 mV of VCM, output within 25 mV of zero
let vd = v(outp) - v(outn)
let points = length(vd)
let final = vd[points - 1]
let dev = abs(vd - final)
let index = points - 1
while index > 0
  if dev[index] >= 0.05
    break
  end
  let index = index - 1
end
* from the end of the ramp
let settle_ms = (time[index] - 10m) * 1000
if settle_ms < 0
  let settle_ms = 0
end
let iref = -v(xdut.xbias.nr)[points - 1] * i(vrbref)[points - 1] / 0.1
let vcm = v(vcm)[points - 1]
let cm1 = (v(xdut.out1p)[points - 1] + v(xdut.out1n)[points - 1]) / 2 - vcm
let cm2 = (v(xdut.out2p)[points - 1] + v(xdut.out2n)[points - 1]) / 2 - vcm
let cm3 = (v(outp)[points - 1] + v(outn)[points - 1]) / 2 - vcm
let alive = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05) * (abs(final) lt 0.025)
if time[points - 1] < 12.99m
  let alive = 0
end
echo "state: iref $&iref cm $&cm1 $&cm2 $&cm3 out $&final alive $&alive"
if alive = 0
  let settle_ms = 3
end
echo "settle_ms = $&settle_ms"

* toggles of each stage's start-up detector during the ramp and after it
let high1 = v(xdut.xs1.xamp_detect) gt v(vdd) / 2
let high2 = v(xdut.xs2.xamp.detect) gt v(vdd) / 2
let high3 = v(xdut.xs3.xamp.detect) gt v(vdd) / 2
let toggles1 = mean(abs(high1[1, points - 1] - high1[0, points - 2])) * (points - 1)
let toggles2 = mean(abs(high2[1, points - 1] - high2[0, points - 2])) * (points - 1)
let toggles3 = mean(abs(high3[1, points - 1] - high3[0, points - 2])) * (points - 1)
echo "toggles1 = $&toggles1"
echo "toggles2 = $&toggles2"
echo "toggles3 = $&toggles3"
.endc
.end
