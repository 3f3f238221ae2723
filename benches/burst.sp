recovery of the chain after a 0.5 ms, 100 mV, 40 kHz burst at the source
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* With the default trtol of 7, ngspice stops with a time step too small at ss_cold where
* the chain leaves its low state or comes out of overload; 1 takes shorter steps there.
.option trtol=1
.param burst=100m
* differential DC at the source, there through the power-up and the burst
.param offset=0
* the chain powers up from zero supply and the burst starts at 2.1 ms, after the wake
* bench's longest settle
VDD vdd 0 pwl(0 0 10u {vdd})
* the second sine starts 20 cycles later in antiphase, so the burst ends at a zero crossing
VBURST a mid dc {offset} sin({offset} {burst} 40k 2.1m)
VSTOP mid b dc 0 sin(0 {-burst} 40k 2.6m)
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
save outp outn vcm xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.xbias.nr vrbref#branch
tran 0.1u 3.6m 2m 0.25u
let vd = v(outp) - v(outn)
wrdata burst.dat vd
let points = length(vd)
let dev = abs(vd - vd[points - 1])
let index = points - 1
while index > 0
  if dev[index] >= 0.05
    break
  end
  let index = index - 1
end
let recover_us = (time[index] - 2.6m) * 1e6
if recover_us < 0
  let recover_us = 0
end

* a chain that the burst leaves dead or latched has not recovered: the record's length
let iref = -v(xdut.xbias.nr)[points - 1] * i(vrbref)[points - 1] / 0.1
let vcm = v(vcm)[points - 1]
let cm1 = (v(xdut.out1p)[points - 1] + v(xdut.out1n)[points - 1]) / 2 - vcm
let cm2 = (v(xdut.out2p)[points - 1] + v(xdut.out2n)[points - 1]) / 2 - vcm
let cm3 = (v(outp)[points - 1] + v(outn)[points - 1]) / 2 - vcm
let final = vd[points - 1]
let alive = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05) * (abs(final) lt 0.025)
echo "state: iref $&iref cm $&cm1 $&cm2 $&cm3 out $&final alive $&alive"
if alive = 0
  let recover_us = 1000
end
echo "recover_us = $&recover_us"
.endc
.end
