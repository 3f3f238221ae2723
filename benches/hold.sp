supply held at steps through the low range, with 10 mV of source offset and the transducer floating
.include $ROOT/benches/transducer.spice
.include $ROOT/cells/stage1.spice
.include $ROOT/cells/stage.spice
.include $ROOT/cells/tacit_servo.spice

* The staircase: 0.5 V to 1.3 V in 50 mV steps, each held for hold, then the corner's
* supply for 2 ms, where the servos settle and the chain's state is read.
.param hold=200u
* trtol=1 as in wake_slow: with the default of 7, ngspice stops with a time step too small
* where a stage relaxation-oscillates
.option trtol=1
VDD vdd 0 pwl(0 0 10u 0.5 {10u+1*hold} 0.5 {10u+1*hold+1u} 0.55 {10u+2*hold} 0.55
+ {10u+2*hold+1u} 0.6 {10u+3*hold} 0.6 {10u+3*hold+1u} 0.65 {10u+4*hold} 0.65
+ {10u+4*hold+1u} 0.7 {10u+5*hold} 0.7 {10u+5*hold+1u} 0.75 {10u+6*hold} 0.75
+ {10u+6*hold+1u} 0.8 {10u+7*hold} 0.8 {10u+7*hold+1u} 0.85 {10u+8*hold} 0.85
+ {10u+8*hold+1u} 0.9 {10u+9*hold} 0.9 {10u+9*hold+1u} 0.95 {10u+10*hold} 0.95
+ {10u+10*hold+1u} 1.0 {10u+11*hold} 1.0 {10u+11*hold+1u} 1.05 {10u+12*hold} 1.05
+ {10u+12*hold+1u} 1.1 {10u+13*hold} 1.1 {10u+13*hold+1u} 1.15 {10u+14*hold} 1.15
+ {10u+14*hold+1u} 1.2 {10u+15*hold} 1.2 {10u+15*hold+1u} 1.25 {10u+16*hold} 1.25
+ {10u+16*hold+1u} 1.3 {10u+17*hold} 1.3 {10u+17*hold+1u} {vdd})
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
* kept equal to .param hold
let hold = 200u
let steps = 17
let tstop = 10u + steps * hold + 2m
* steps of 0.5 us or less resolve a relaxation of 400 kHz
tran 0.5u $&tstop 0 0.5u

* a toggle is a crossing of half the supply, counted in the second half of each step
let points = length(time)
let t = time[1, points - 1]
let high1 = v(xdut.xs1.xamp_detect) gt v(vdd) / 2
let high2 = v(xdut.xs2.xamp.detect) gt v(vdd) / 2
let high3 = v(xdut.xs3.xamp.detect) gt v(vdd) / 2
let edge1 = abs(high1[1, points - 1] - high1[0, points - 2])
let edge2 = abs(high2[1, points - 1] - high2[0, points - 2])
let edge3 = abs(high3[1, points - 1] - high3[0, points - 2])
let toggles1 = 0
let toggles2 = 0
let toggles3 = 0
let step = 0
* the last window is the whole of the 2 ms at the corner's supply
while step < steps + 1
  let start = 10u + (step + 0.5) * hold
  let stop = 10u + (step + 1) * hold
  let level = 0.5 + 0.05 * step
  if step = steps
    let start = 10u + steps * hold
    let stop = tstop
    let level = v(vdd)[points - 1]
  end
  let window = (t gt start) * (t le stop)
  let count1 = mean(edge1 * window) * length(window)
  let count2 = mean(edge2 * window) * length(window)
  let count3 = mean(edge3 * window) * length(window)
  echo "step $&level V: toggles $&count1 $&count2 $&count3"
  let toggles1 = toggles1 + count1
  let toggles2 = toggles2 + count2
  let toggles3 = toggles3 + count3
  let step = step + 1
end
let toggles = toggles1 + toggles2 + toggles3
let toggles_late = toggles2 + toggles3
* a record that stopped short counts as oscillating and dead
if time[points - 1] < tstop * 0.999
  echo "record stopped short at $&time[points - 1]"
  let toggles = 9999
  let toggles_late = 9999
end

* the chain's state at the end: bias on, every stage's output common mode within
* 50 mV of VCM, output within 25 mV of zero
let final = v(outp)[points - 1] - v(outn)[points - 1]
let iref = -v(xdut.xbias.nr)[points - 1] * i(vrbref)[points - 1] / 0.1
let vcm = v(vcm)[points - 1]
let cm1 = (v(xdut.out1p)[points - 1] + v(xdut.out1n)[points - 1]) / 2 - vcm
let cm2 = (v(xdut.out2p)[points - 1] + v(xdut.out2n)[points - 1]) / 2 - vcm
let cm3 = (v(outp)[points - 1] + v(outn)[points - 1]) / 2 - vcm
let alive = (iref ge 0.2e-6) * (abs(cm1) lt 0.05) * (abs(cm2) lt 0.05) * (abs(cm3) lt 0.05) * (abs(final) lt 0.025)
if time[points - 1] < tstop * 0.999
  let alive = 0
end
echo "state: iref $&iref cm $&cm1 $&cm2 $&cm3 out $&final alive $&alive"
echo "toggles = $&toggles"
echo "toggles1 = $&toggles1"
echo "toggles2 = $&toggles2"
echo "toggles3 = $&toggles3"
echo "toggles_late = $&toggles_late"
echo "alive = $&alive"
.endc
.end
