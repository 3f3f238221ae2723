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

* miller compensation
* 0.8 pF with 25k: gm1/Cc near 20 MHz, about 1.3 MHz of loop gain bandwidth in the stage
XRZP firstn zerop VSS rppd w=0.5u l=50u b=0
XRZN firstp zeron VSS rppd w=0.5u l=50u b=0
XCCP zerop OUTP cap_cmim w=23u l=23u
XCCN zeron OUTN cap_cmim w=23u l=23u

* cmfb
* Output sensing on 1M rppd with 0.12 pF across each, so the sense node pole of the
* rppd capacitance does not eat the loop's phase. The reference side current is
* mirrored into the tail, which keeps the cmfb out of the differential noise.
* pair gm/ID 25 at l 2u, 0.14 uA/um; mirrors at l 1u keep their poles above 10 MHz
XRSP OUTP sense VSS rppd w=0.5u l=1968u b=0
XRSN OUTN sense VSS rppd w=0.5u l=1968u b=0
XCSP OUTP sense cap_cmim w=9u l=9u
XCSN OUTN sense cap_cmim w=9u l=9u
XMC1 cmsense sense cmtail VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 cmref VCM cmtail VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 cmsense cmsense VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 cmref cmref VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC5 cmfb cmref VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC6 cmfb cmfb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCT cmtail IB VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* With every node at 0 V the outputs can rest low with the pair starved: the inputs follow
* the outputs through Rf, and nothing else holds them. The cmfb pair then steers all of its
* current to the reference side. When the sense side carries less than about a quarter of the
* reference side, detect falls and both inputs are pulled up by 4.5 uA each; in operation
* detect sits near VDD and the switches leak below 1 nA. The sink is a stack of eight units of
* the cmfb mirror, so its ratio holds at every corner where a single long device would not.
* In the chain at ss_cold, 1.4 uA lifted the summing nodes only to 0.32 V through Rf and Rinj
* to the low outputs, short of the pair's threshold, so the pull-up is three times that.
XMD1 detect cmsense VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS1 detect cmfb stack1 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS2 stack1 cmfb stack2 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS3 stack2 cmfb stack3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS4 stack3 cmfb stack4 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS5 stack4 cmfb stack5 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS6 stack5 cmfb stack6 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS7 stack6 cmfb stack7 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDS8 stack7 cmfb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP limitp biasp degenlp VDD sg13_lv_pmos w=32u l=8u ng=16 as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMLN limitn biasp degenln VDD sg13_lv_pmos w=32u l=8u ng=16 as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMSP INP detect limitp VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN INN detect limitn VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* load degeneration, 50 mV each
XR0 VDD degen0 VSS rppd w=0.5u l=179u b=0
XRC VDD degenc VSS rppd w=0.5u l=179u b=0
XR3A VDD degen3a VSS rppd w=0.5u l=21u b=0
XR4A VDD degen4a VSS rppd w=0.5u l=21u b=0
XRLP VDD degenlp VSS rppd w=0.5u l=22u b=0
XRLN VDD degenln VSS rppd w=0.5u l=22u b=0

.ends opamp_ln
