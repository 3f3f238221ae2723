output offset of the chain with 10 mV of either sign at the source
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* the supply ramps from zero for the power-up
VDD vdd 0 pwl(0 0 10u {vdd})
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

* Newton from zero finds the chain's dead state, and ngspice's own transient operating
* point (optran) stopped or hung in its first steps in some mismatch samples. So the chain
* powers up for 4 ms in transient, which the servos need to settle to a tenth of a
* millivolt, and the deck is read again (run.sp, as the simulation folder holds it) with
* that end state as .nodeset and the supply held at its end value. The power-up keeps the
* sparse solver: with KLU the dead chain of the bias fault crept on at 20 ns steps.
save vdd vcm outp outn xdut.out1p xdut.out1n xdut.out2p xdut.out2n xdut.xbias.nr vrbref#branch
tran 4u 4m 0 4u
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]

* A chain that powers up dead or latched reads as the whole supply at once: on the dead
* chain of the bias fault at ss_cold, Newton failed from that state and ngspice's fallbacks
* had not finished after 30 min.
let iref = -v(xdut.xbias.nr)[last] * i(vrbref)[last] / 0.1
let cm1 = (v(xdut.out1p)[last] + v(xdut.out1n)[last]) / 2 - v(vcm)[last]
let cm2 = (v(xdut.out2p)[last] + v(xdut.out2n)[last]) / 2 - v(vcm)[last]
let cm3 = (v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last]
let powered = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05)
if powered = 0
  echo "state after power-up: iref $&iref cm $&cm1 $&cm2 $&cm3 alive 0"
  let dead_mv = supply * 1000
  echo "pos_mv = $&dead_mv"
  echo "neg_mv = $&dead_mv"
  echo "cm_mv = $&dead_mv"
  quit 0
end
wrnodev powerup.ic
shell sh -c "sed '/^.control/,/^.endc/d' run.sp | grep -v -x '.end' > operating.sp"
shell sh -c "sed -n 's/^.ic /.nodeset /p' powerup.ic >> operating.sp"
shell sh -c "echo .end >> operating.sp"
source operating.sp
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]

set cm_worst = 0
foreach sign 1 -1
  alter vs dc = $sign * 10m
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
  echo "state at $sign: iref $&iref cm $&cm1 $&cm2 $&cm3 alive $&alive"
  let cms = vector(3)
  let cms[0] = abs(cm1)
  let cms[1] = abs(cm2)
  let cms[2] = abs(cm3)
  let cm_mv = vecmax(cms) * 1000
  if cm_mv > $cm_worst
    set cm_worst = "$&cm_mv"
  end
  if $sign > 0
    echo "pos_mv = $&offset_mv"
  else
    echo "neg_mv = $&offset_mv"
  end
end

* the stages' output common mode, worst of the three and of both signs
echo "cm_mv = $cm_worst"
.endc
.end
