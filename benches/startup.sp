bias start-up from 0 V with a 10 us and a 1 ms supply ramp

.option method=gear
.param tramp=10u
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VSS vss 0 0
XDUT vdd vss ib1m ib2 ib3 ib4 ib5 ib6 vcm bias

* receiving diodes, IB1 through a meter
VM1 ib1m ib1 0
XL1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 ib4 ib4 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL5 ib5 ib5 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL6 ib6 ib6 vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* KLU: the sparse solver's factor time is most of a step on the extracted netlist
.option klu

.control
set num_threads=1
save time i(vm1)

* the reference branch carries two output units, so iref is twice IB1
* a run whose record is short or whose end current is under 0.2 uA reports
* the whole 200 us record as its settling time

* run 1, 10 us ramp
tran 50n 210u 10u
let n1 = length(time)
let iref1 = 2e6 * i(vm1)
let end1 = iref1[n1 - 1]
let out1 = (iref1 lt 0.9 * end1) + (iref1 gt 1.1 * end1)
let fast = vecmax(out1 * time) - 10u
if fast lt 0
  let fast = 0
end
if time[n1 - 1] lt 209.9u
  let end1 = 0
end
if end1 lt 0.2
  let fast = 200u
end
let fast = fast * 1e6
set end_fast = "$&end1"
set fast_us = "$&fast"

* run 2, 1 ms ramp, judged against the current of run 1
alterparam tramp=1m
reset
tran 100n 1.2m 1m
let n2 = length(time)
let iref2 = 2e6 * i(vm1)
let end2 = iref2[n2 - 1]
let ref = $end_fast
let out2 = (iref2 lt 0.9 * ref) + (iref2 gt 1.1 * ref)
let slow = vecmax(out2 * time) - 1m
if slow lt 0
  let slow = 0
end
if time[n2 - 1] lt 1.1999m
  let end2 = 0
end
if end2 lt 0.2
  let slow = 200u
end
if ref lt 0.2
  let slow = 200u
end
let slow = slow * 1e6

let iref = $end_fast
if end2 lt iref
  let iref = end2
end
echo "iref_ua = $&iref"
echo "fast_us = $fast_us"
echo "slow_us = $&slow"
.endc
.end
