stage 1 with servo 1, ac gain from the transducer's source voltage
.include $ROOT/benches/transducer.spice
* the bias cell has no layout, so it comes from its file rather than the configuration,
* which would hold the row to the schematic
.include $ROOT/cells/bias.spice

VDD vdd 0 {vdd}
VS a b dc 0 ac 1
XSRC a b inp inn transducer
XBIAS vdd 0 iba ibs ib3 ib4 ib5 ib6 vcm bias
XDUT inp inn outp outn vcm iba ibs vdd 0 stage1

* stage 2's input resistors, into its summing nodes held at mid-supply; tied to vcm
* instead, they would pull the bias cell's 500 kOhm divider along with the outputs
XRLP outp sum2 0 rppd w=0.5u l=196.7u
XRLN outn sum2 0 rppd w=0.5u l=196.7u
VSUM sum2 0 {vdd/2}
XCW1 outp 0 cparasitic c=20f
XCW2 outn 0 cparasitic c=20f

.control
set num_threads=1
* Newton from zero finds the dead state, so the operating point comes from a 1 ms
* power-up transient with a 10 us supply ramp
optran 0 0 0 1u 1m 10u
ac lin 1 40k 40k
let gain = db(v(outp) - v(outn))
let at40k = gain
echo "gain_db = $&at40k"
.endc
.end
