wake of the chain after a supply ramp, with 10 mV of source offset
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 pwl(0 0 10u {vdd})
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
tran 0.5u 4m 0 2u
let vd = v(outp) - v(outn)
wrdata wake.dat v(vdd) vd

* settled when the chain ends in its operating state: bias on, every stage's
* output common mode within 50 mV of VCM, output within 25 mV of zero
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
let settle_ms = time[index] * 1000
let iref = -v(xdut.xbias.nr)[points - 1] * i(vrbref)[points - 1] / 0.1
let vcm = v(vcm)[points - 1]
let cm1 = (v(xdut.out1p)[points - 1] + v(xdut.out1n)[points - 1]) / 2 - vcm
let cm2 = (v(xdut.out2p)[points - 1] + v(xdut.out2n)[points - 1]) / 2 - vcm
let cm3 = (v(outp)[points - 1] + v(outn)[points - 1]) / 2 - vcm
let alive = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05) * (abs(final) lt 0.025)
echo "state: iref $&iref cm $&cm1 $&cm2 $&cm3 out $&final alive $&alive"
if alive = 0
  let settle_ms = 4
end
echo "settle_ms = $&settle_ms"

meas tran supply avg i(vdd) from=3.5m to=4m
let idd_ua = -supply * 1e6
let power_uw = idd_ua * v(vdd)[points - 1]
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc
.end
