.subckt opamp_ln INP INN OUTP OUTN VCM IB VDD VSS

* bias
* Mirrors repeat whole fingers of the reference width, because narrow devices of
* this kit carry much less current per micron than the 10u devices of the tables.
* nmos unit 1u/4u at 0.5 uA: gm/ID 14.5, 0.53 uA/um at l 4u
XMB0 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 biasp IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pmos unit 2u/8u at 0.27 uA: gm/ID 11, 0.26 uA/um at l 4u for the same W/L, 50 mV of degeneration
XMP0 biasp biasp degen0 VDD sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair and tail
* pair: gm/ID 22 at l 4u, 0.13 uA/um, so 36u for 4.7 uA; the large gate area keeps flicker noise down
XM1 drainp INP tail VSS sg13_lv_nmos w=36u l=4u ng=8 as=12.2p ad=12.2p ps=72.7u pd=72.7u
XM2 drainn INN tail VSS sg13_lv_nmos w=36u l=4u ng=8 as=12.2p ad=12.2p ps=72.7u pd=72.7u
* fixed tail of 14 units, the cmfb sets the rest of the tail
XMT tail IB VSS VSS sg13_lv_nmos w=14u l=4u ng=14 as=4.76p ad=4.76p ps=28.7u pd=28.7u
XMTC tail cmfb VSS VSS sg13_lv_nmos w=5u l=1u ng=5 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* cascodes
* gm/ID 20 at l 2u, 0.38 uA/um; the gate sits one long-diode VGS above the tail node, so the
* pair keeps about 0.15 V of drain-source voltage as the input common mode moves
XM1C firstn cascode drainp VSS sg13_lv_nmos w=12u l=2u ng=4 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XM2C firstp cascode drainn VSS sg13_lv_nmos w=12u l=2u ng=4 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMPC cascode biasp degenc VDD sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCB cascode cascode tail VSS sg13_lv_nmos w=0.4u l=6u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* loads
* 17 pmos units with 50 mV of degeneration: gm/ID 11 keeps their noise below that of the pair
XM3A firstn biasp degen3a VDD sg13_lv_pmos w=34u l=8u ng=17 as=11.6p ad=11.6p ps=68.7u pd=68.7u
XM4A firstp biasp degen4a VDD sg13_lv_pmos w=34u l=8u ng=17 as=11.6p ad=11.6p ps=68.7u pd=68.7u

* second stage
* pmos gm/ID 16.5 at l 0.5u, 0.67 uA/um, 3.3 uA per side from 6 nmos units
XM6 OUTP firstn VDD VDD sg13_lv_pmos w=4u l=0.5u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 OUTN firstp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8 OUTP IB VSS VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XM9 OUTN IB VSS VSS sg13_lv_nmos w=6u l=4u ng=6 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* sink boost
* A 100 mV burst at ss_cold swings the outputs further than the fixed sinks can pull, so the
* low side stayed 0.3 V up, the cmfb cut the tail and the stage fell into its low state at
* every zero crossing. XM6C and XM7C are single fingers of the pull-ups, and XMJP and XMJN
* take a little more than their current at rest, so XMDP and XMDN stay off in operation and
* the loops see nothing. Once a pull-up carries about 1.3 times its rest current, the excess
* flows through the diode and twice it is added to the other side's sink.
XM6C mirp firstn VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7C mirn firstp VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDP mirp mirp VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN mirn mirn VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8B OUTP mirn VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9B OUTN mirp VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The thresholds have a bias of their own: with their gates on IB, their drains swinging in
* triode fed the first stage's cmfb signal into every current source and cost the
* common-mode loop 5 deg.
XMJP mirp jbias VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMJN mirn jbias VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMJB jbias jbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJS jbias biasp degenj VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation
* 0.8 pF with 25k: gm1/Cc near 20 MHz, about 1.3 MHz of loop gain bandwidth in the stage
XRZP firstn zerop VSS rppd w=0.5u l=50u b=0
XRZN firstp zeron VSS rppd w=0.5u l=50u b=0
XCCP zerop OUTP cap_cmim w=23u l=23u
XCCN zeron OUTN cap_cmim w=23u l=23u

* cmfb
* Output sensing on 1M rppd with 0.49 pF across each, so the sense node pole of the
* rppd capacitance does not eat the loop's phase. The reference side current is
* mirrored into the tail, which keeps the cmfb out of the differential noise.
* pair gm/ID 25 at l 2u, 0.14 uA/um; mirrors at l 1u keep their poles above 10 MHz
XRSP OUTP sense VSS rppd w=0.5u l=1968u b=0
XRSN OUTN sense VSS rppd w=0.5u l=1968u b=0
XCSP OUTP sense cap_cmim w=18u l=18u
XCSN OUTN sense cap_cmim w=18u l=18u
XMC1 cmsense sense cmtail VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 cmref VCM cmtail VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCT cmtail IB VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference side load with gain at low frequency
* With plain diode loads, the cmfb share of the tail that a corner or a mismatch sample
* needs is paid for by unbalancing the pair, which left the output common mode 35 mV off.
* Seven of the eight reference fingers (XMC4M) mirror the sense diode through a 1M, 1 pF
* low-pass, so below about 20 kHz the reference side is mostly a mirror output and the
* standing error falls about eightfold. Above about 300 kHz the capacitor ties XMC4M's
* gate to its drain and the whole side is a diode again, with half the old gain at the
* loop's crossover to keep its phase. The R and C come from the phase margin at
* ff_cold_high: a longer rppd loses more phase to its own capacitance than the later
* zero gains. The sense diode has ten fingers to the mirror's seven, which centres the
* output common mode on VCM over the corners.
XMC3 cmsense cmsense VDD VDD sg13_lv_pmos w=10u l=1u ng=10 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMC4 cmref cmref VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4M cmref cmhold VDD VDD sg13_lv_pmos w=7u l=1u ng=7 as=2.38p ad=2.38p ps=14.7u pd=14.7u
XRH cmsense cmhold VSS rppd w=0.5u l=1968u b=0
XCH cmhold cmref cap_cmim w=25.8u l=25.8u

* four times the diode part, which carries an eighth of the side, so the tail share is as before
XMC5 cmfb cmref VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC6 cmfb cmfb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* With every node at 0 V the outputs can rest low with the pair starved: the inputs follow
* the outputs through Rf, and nothing else holds them. The cmfb pair then steers all of its
* current to the reference side. When the sense side carries less than about a quarter of the
* reference side, detect falls and both inputs are pulled up; in operation detect sits near
* VDD and the switches leak below 1 nA. The sink is a stack of eight units of the cmfb
* mirror, so its ratio holds at every corner where a single long device would not. XMD1
* is half of the sense diode.
XMD1 detect cmsense VDD VDD sg13_lv_pmos w=5u l=1u ng=5 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMDS1 detect cmfb stack1 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS2 stack1 cmfb stack2 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS3 stack2 cmfb stack3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS4 stack3 cmfb stack4 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS5 stack4 cmfb stack5 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS6 stack5 cmfb stack6 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS7 stack6 cmfb stack7 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS8 stack7 cmfb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-up of 200k from VDD
* A fixed pull-up current lifted the summing nodes above VCM even below 0.75 V at ss_cold,
* where the pair turned on but the stage could not hold itself once released, and the
* detector relaxed at a few hundred kHz from 0.6 to 0.85 V. Against Rf and Rinj to the low
* outputs this resistor only brings the summing nodes to about half the supply, the stage's
* own input common mode, so the pull-up can start only a stage that then holds its state.
* l 2u switches soften the edge that stopped the 4 us power-up steps at ss_cold.
XRLP VDD limitp VSS rppd w=0.5u l=394u b=0
XRLN VDD limitn VSS rppd w=0.5u l=394u b=0
XMSP INP detect limitp VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN INN detect limitn VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load degeneration, 50 mV each
XR0 VDD degen0 VSS rppd w=0.5u l=179u b=0
XRC VDD degenc VSS rppd w=0.5u l=179u b=0
XR3A VDD degen3a VSS rppd w=0.5u l=21u b=0
XR4A VDD degen4a VSS rppd w=0.5u l=21u b=0
XRJS VDD degenj VSS rppd w=0.5u l=358u b=0

.ends opamp_ln
