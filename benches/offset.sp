output offset of the chain with 10 mV of either sign at the source
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

VDD vdd 0 {vdd}
VS a b dc 10m
XSRC a b inp inn transducer
XDUT inp inn outp outn vcm vdd 0 tacit_servo
XLOAD outp outn adc_load

* replica of the bias cell's RB (XRB, kept equal to it), to read the reference current
* from the voltage across RB
XRBREF rbtop 0 0 rppd w=1u l=37u b=5
VRBREF rbtop 0 0.1

.control
set num_threads=1
* Newton from zero finds the chain's dead state, so the operating point is the end of a
* 4 ms power-up transient with a 10 us supply ramp, which the servos need to settle to a
* tenth of a millivolt. Steps of 0.5 us: with 4 us the transient stopped short in 3 of 30
* mismatch samples at tt, with 1 us in one
optran 0 0 0 0.5u 4m 10u
let sign = 1
let cm_worst = 0
while sign > -2
  alter vs dc = sign * 10m
  op
  let iref = -v(xdut.xbias.nr) * i(vrbref) / 0.1
  let cm1 = (v(xdut.out1p) + v(xdut.out1n)) / 2 - v(vcm)
  let cm2 = (v(xdut.out2p) + v(xdut.out2n)) / 2 - v(vcm)
  let cm3 = (v(outp) + v(outn)) / 2 - v(vcm)
  let alive = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05)
  * a dead or latched operating point reads as the whole supply
  let offset_mv = abs(v(outp) - v(outn)) * 1000
  if alive = 0
    let offset_mv = v(vdd) * 1000
  end
  echo "state at $&sign: iref $&iref cm $&cm1 $&cm2 $&cm3 alive $&alive"
  let cms = vector(3)
  let cms[0] = abs(cm1)
  let cms[1] = abs(cm2)
  let cms[2] = abs(cm3)
  if vecmax(cms) > cm_worst
    let cm_worst = vecmax(cms)
  end
  if sign > 0
    echo "pos_mv = $&offset_mv"
  else
    echo "neg_mv = $&offset_mv"
  end
  let sign = sign - 2
end
* the stages' output common mode, worst of the three and of both signs
let cm_mv = cm_worst * 1000
echo "cm_mv = $&cm_mv"
.endc
.end
