.subckt opamp INP INN OUTP OUTN VCM IB VDD VSS

* bias
* Mirrors repeat whole fingers of the reference width, because narrow devices of
* this kit carry much less current per micron than the 10u devices of the tables.
* nmos unit 1u/4u at 0.5 uA: gm/ID 14.5, 0.53 uA/um at l 4u
XMB0 IB IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 biasp IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pmos unit 2u/8u at 0.27 uA: gm/ID 11, 0.26 uA/um at l 4u for the same W/L, 50 mV of degeneration
XMP0 biasp biasp degen0 VDD sg13_lv_pmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair and tail
* pair: gm/ID 25, 0.14 uA/um at l 2u; 12u/3u for 1.1 uA, with area for flicker noise
XM1 drainp INP tail VSS sg13_lv_nmos w=12u l=3u ng=4 as=4.08p ad=4.08p ps=24.7u pd=24.7u
XM2 drainn INN tail VSS sg13_lv_nmos w=12u l=3u ng=4 as=4.08p ad=4.08p ps=24.7u pd=24.7u
* tail: 2 fixed units, the fast cmfb path (2.5 times its mirror, 0.6 uA at balance) and the
* trim path, which takes the rest (0.8 uA at tt) and can swing it over corners and mismatch
XMT tail IB VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTC tail cmfb VSS VSS sg13_lv_nmos w=5u l=2u ng=5 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMTS tail trim VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascodes
* gm/ID 22 at l 2u, 0.26 uA/um; the gate sits one long-diode VGS above the tail node, so the
* pair keeps about 0.15 V of drain-source voltage as the input common mode moves
XM1C firstn cascode drainp VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2C firstp cascode drainn VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC cascode biasp degenc VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB cascode cascode tail VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* loads
* 4 pmos units with 50 mV of degeneration: gm/ID 11 keeps their noise below that of the pair
XM3A firstn biasp degen3a VDD sg13_lv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XM4A firstp biasp degen4a VDD sg13_lv_pmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* second stage
* pmos gm/ID 16.5 at l 0.5u, 0.67 uA/um, 1.6 uA per side from 3 nmos units
XM6 OUTP firstn VDD VDD sg13_lv_pmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 OUTN firstp VDD VDD sg13_lv_pmos w=2u l=0.5u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 OUTP IB VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9 OUTN IB VSS VSS sg13_lv_nmos w=3u l=4u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* miller compensation
* 0.25 pF: gm1/Cc near 17 MHz. The 400k zero resistor is far above 1/gm6 on purpose, to
* put the zero on the output pole of the 2 pF load of stage 3.
XRZP firstn zerop VSS rppd w=0.5u l=788u b=0
XRZN firstp zeron VSS rppd w=0.5u l=788u b=0
XCCP zerop OUTP cap_cmim w=13u l=13u
XCCN zeron OUTN cap_cmim w=13u l=13u

* cmfb
* Output sensing on 1M rppd with 0.2 pF across each, so the sense node pole of the
* rppd capacitance does not eat the loop's phase. The reference side current is
* mirrored into the tail, which keeps the cmfb out of the differential noise.
* pair gm/ID 25 at l 2u, 0.14 uA/um
XRSP OUTP sense VSS rppd w=0.5u l=1968u b=0
XRSN OUTN sense VSS rppd w=0.5u l=1968u b=0
XCSP OUTP sense cap_cmim w=11.5u l=11.5u
XCSN OUTN sense cap_cmim w=11.5u l=11.5u
* fast path: 90k of rppd under each side of the pair and the 2.5 ratio of XMTC set its gain,
* so the cm loop keeps 45 deg at ff_hot
XMC1 cmsense sense cmdegp VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 cmref VCM cmdegn VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRCP cmdegp cmtail VSS rppd w=0.5u l=177u b=0
XRCN cmdegn cmtail VSS rppd w=0.5u l=177u b=0
XMC3 cmsense cmsense VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 cmref cmref VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC5 cmfb cmref VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC6 cmfb cmfb VSS VSS sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCT cmtail IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cmfb trim amplifier
* The diode-loaded pair above sets the tail only as far as its reference side is unbalanced,
* which left the output common mode 30 to 40 mV off at the corners. This current-mirror
* OTA integrates the same error on XCT and sets the rest of the tail through XMTS, so the
* common mode settles at this pair's offset. Its 60 nA branches, halved in the output
* mirrors, and its long devices keep that offset to a few millivolts, and with 2 pF on XCT
* the trim path hands the loop to the fast path near 100 kHz.
XMA1 trimsense sense trimtail VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMA2 trimref VCM trimtail VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMAT trimtail IB VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 trimsense trimsense VDD VDD sg13_lv_pmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA4 trimref trimref VDD VDD sg13_lv_pmos w=2u l=8u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA5 trimmirror trimsense VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA6 trim trimref VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA7 trimmirror trimmirror VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA8 trim trimmirror VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCT trim VSS cap_cmim w=36.5u l=36.5u

* start-up
* With every node at 0 V the outputs can rest low with the pair starved: the inputs follow
* the outputs through Rf, and nothing else holds them. The cmfb pair then steers all of its
* current to the reference side. The sink stack, four units of the cmfb mirror so that its
* ratio holds at every corner, draws an eighth of the reference side from detect, and XMD1
* returns the sense side's current. XMDD takes the shortfall and XMSP and XMSN copy it about
* sixteen times into the inputs, up to the 0.8 uA of XMLP and XMLN, so the pull-up eases off
* as the stage comes up. Without XMDD, detect swung rail to rail and a stage that could not
* yet hold its operating state at low supply was released, fell back and was kicked again.
* In operation detect sits at VDD and the switches leak below 1 nA.
XMD1 detect cmsense VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD detect detect VDD VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS1 detect cmfb stack1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS2 stack1 cmfb stack2 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS3 stack2 cmfb stack3 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS4 stack3 cmfb VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP limitp biasp degenlp VDD sg13_lv_pmos w=6u l=8u ng=3 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMLN limitn biasp degenln VDD sg13_lv_pmos w=6u l=8u ng=3 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMSP INP detect limitp VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN INN detect limitn VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load degeneration, 50 mV each
XR0 VDD degen0 VSS rppd w=0.5u l=179u b=0
XRC VDD degenc VSS rppd w=0.5u l=358u b=0
XR3A VDD degen3a VSS rppd w=0.5u l=90u b=0
XR4A VDD degen4a VSS rppd w=0.5u l=90u b=0
XRLP VDD degenlp VSS rppd w=0.5u l=120u b=0
XRLN VDD degenln VSS rppd w=0.5u l=120u b=0

.ends opamp
