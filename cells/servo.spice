* Servo 1 takes ratio=4.25 tail=2, servos 2 and 3 take ratio=2 tail=1. ratio is the
* output mirror ratio, tail the number of input-stage units of 0.5 uA. rs_length is the
* length of the active resistor's halves and cs_width the side of each integrating
* capacitor: 3.6u and 51.5u in servo 1, 3.2u and 44.72u in servos 2 and 3. Servos 2 and 3
* integrate 1.5 times as fast as servo 1 with three quarters of its capacitance: what
* servo 1 moves during a transmit burst is multiplied by stages 2 and 3, and the faster
* loops after it clear it sooner, while the chain's high-pass corner stays under 5 kHz.

.subckt servo SP SN OP ON VCM IB VDD VSS ratio=4.25 tail=2 rs_length=3.6u cs_width=51.5u
XOTA AP AN OP ON OP ON VCM IB NB VDD VSS servo_ota ratio={ratio} tail={tail}
XNET SP SN OP ON AP AN NB VDD VSS servo_network ratio={ratio} tail={tail} rs_length={rs_length} cs_width={cs_width}
.ends servo

.subckt servo_network SP SN OP ON AP AN NB VDD VSS ratio=4.25 tail=2 rs_length=3.6u cs_width=51.5u
XRP SP AP NB VDD VSS servo_rs length={rs_length}
XRN SN AN NB VDD VSS servo_rs length={rs_length}

* integrating capacitors, 4.0 pF in servo 1 and 3.0 pF in servos 2 and 3
* The outputs are crossed: ON integrates SP and OP integrates SN, so the servo is
* non-inverting, OP-ON = +(SP-SN)/(s Rs Cs).
XCSP ON AP cap_cmim w={cs_width} l={cs_width}
XCSN OP AN cap_cmim w={cs_width} l={cs_width}

* compensation, 1.4 pF in servo 1 and 0.33 pF in servos 2 and 3
XCC OP ON cap_cmim w={sqrt(ratio*tail*110)*1u} l={sqrt(ratio*tail*110)*1u}
.ends servo_network

* FP and FN are the cmfb sense inputs. The servo ties them to OP and ON; they are
* ports so that a testbench can break the cmfb loop at a gate.
.subckt servo_ota AP AN OP ON FP FN VCM IB NB VDD VSS ratio=4.25 tail=2

* bias, cascode gate at IB
* gm/ID 22, l 4u: 0.13 uA/um, four fingers of IB/4
XMIB NB NB VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
* gm/ID 29, below the cascodes' density, which puts KP and KN near 0.2 V
XMCB IB IB NB VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
XMT TL NB VSS VSS sg13_lv_nmos w={tail*4u} l=4u ng={4*tail} as={tail*4u*0.34u} ad={tail*4u*0.34u} ps={2*(tail*4u+4*tail*0.34u)} pd={2*(tail*4u+4*tail*0.34u)}
* gm/ID 31, l 2u: 28 nA/um
XMN1 XP AP TL VSS sg13_lv_nmos w={tail*10u} l=2u ng=1 as={tail*10u*0.34u} ad={tail*10u*0.34u} ps={2*(tail*10u+0.34u)} pd={2*(tail*10u+0.34u)}
XMN2 XN AN TL VSS sg13_lv_nmos w={tail*10u} l=2u ng=1 as={tail*10u*0.34u} ad={tail*10u*0.34u} ps={2*(tail*10u+0.34u)} pd={2*(tail*10u+0.34u)}

* pmos mirrors
* gm/ID 23, l 0.5u: 0.23 uA/um. Every device is made of 0.3u fingers so that the
* ratio holds across widths in weak inversion.
XMP1 XP XP VDD VDD sg13_lv_pmos w={tail*1.2u} l=0.5u ng={4*tail} as={tail*1.2u*0.34u} ad={tail*1.2u*0.34u} ps={2*(tail*1.2u+4*tail*0.34u)} pd={2*(tail*1.2u+4*tail*0.34u)}
XMP2 XN XN VDD VDD sg13_lv_pmos w={tail*1.2u} l=0.5u ng={4*tail} as={tail*1.2u*0.34u} ad={tail*1.2u*0.34u} ps={2*(tail*1.2u+4*tail*0.34u)} pd={2*(tail*1.2u+4*tail*0.34u)}
XMP3 OP XP VDD VDD sg13_lv_pmos w={ratio*tail*1.2u} l=0.5u ng={4*ratio*tail} as={ratio*tail*1.2u*0.34u} ad={ratio*tail*1.2u*0.34u} ps={2*(ratio*tail*1.2u+4*ratio*tail*0.34u)} pd={2*(ratio*tail*1.2u+4*ratio*tail*0.34u)}
XMP4 ON XN VDD VDD sg13_lv_pmos w={ratio*tail*1.2u} l=0.5u ng={4*ratio*tail} as={ratio*tail*1.2u*0.34u} ad={ratio*tail*1.2u*0.34u} ps={2*(ratio*tail*1.2u+4*ratio*tail*0.34u)} pd={2*(ratio*tail*1.2u+4*ratio*tail*0.34u)}
* one finger short of the diode: the cmfb makes up the rest of the flip current
XMP5 FXP XP VDD VDD sg13_lv_pmos w={(4*tail-1)*0.3u} l=0.5u ng={4*tail-1} as={(4*tail-1)*0.3u*0.34u} ad={(4*tail-1)*0.3u*0.34u} ps={2*(4*tail-1)*0.64u} pd={2*(4*tail-1)*0.64u}
XMP6 FXN XN VDD VDD sg13_lv_pmos w={(4*tail-1)*0.3u} l=0.5u ng={4*tail-1} as={(4*tail-1)*0.3u*0.34u} ad={(4*tail-1)*0.3u*0.34u} ps={2*(4*tail-1)*0.64u} pd={2*(4*tail-1)*0.64u}

* nmos flip mirrors, cascoded on both sides
* gm/ID 22, l 2u: 0.24 uA/um in 0.6u fingers. l 2u rather than 1u halves their share
* of the offset; the slower flip pole is paid for in XCC.
XMN5 FSP FXP VSS VSS sg13_lv_nmos w={tail*1.2u} l=2u ng={2*tail} as={tail*1.2u*0.34u} ad={tail*1.2u*0.34u} ps={2*(tail*1.2u+2*tail*0.34u)} pd={2*(tail*1.2u+2*tail*0.34u)}
XMN6 FSN FXN VSS VSS sg13_lv_nmos w={tail*1.2u} l=2u ng={2*tail} as={tail*1.2u*0.34u} ad={tail*1.2u*0.34u} ps={2*(tail*1.2u+2*tail*0.34u)} pd={2*(tail*1.2u+2*tail*0.34u)}
XMN7 KN FXP VSS VSS sg13_lv_nmos w={ratio*tail*1.2u} l=2u ng={2*ratio*tail} as={ratio*tail*1.2u*0.34u} ad={ratio*tail*1.2u*0.34u} ps={2*(ratio*tail*1.2u+2*ratio*tail*0.34u)} pd={2*(ratio*tail*1.2u+2*ratio*tail*0.34u)}
XMN8 KP FXN VSS VSS sg13_lv_nmos w={ratio*tail*1.2u} l=2u ng={2*ratio*tail} as={ratio*tail*1.2u*0.34u} ad={ratio*tail*1.2u*0.34u} ps={2*(ratio*tail*1.2u+2*ratio*tail*0.34u)} pd={2*(ratio*tail*1.2u+2*ratio*tail*0.34u)}
* gm/ID 24, l 0.5u: 0.5 uA/um
XMN5C FXP IB FSP VSS sg13_lv_nmos w={tail*0.5u} l=0.5u ng=1 as={tail*0.5u*0.34u} ad={tail*0.5u*0.34u} ps={2*(tail*0.5u+0.34u)} pd={2*(tail*0.5u+0.34u)}
XMN6C FXN IB FSN VSS sg13_lv_nmos w={tail*0.5u} l=0.5u ng=1 as={tail*0.5u*0.34u} ad={tail*0.5u*0.34u} ps={2*(tail*0.5u+0.34u)} pd={2*(tail*0.5u+0.34u)}
XMN9 ON IB KN VSS sg13_lv_nmos w={ratio*tail*0.5u} l=0.5u ng=1 as={ratio*tail*0.5u*0.34u} ad={ratio*tail*0.5u*0.34u} ps={2*(ratio*tail*0.5u+0.34u)} pd={2*(ratio*tail*0.5u+0.34u)}
XMN10 OP IB KP VSS sg13_lv_nmos w={ratio*tail*0.5u} l=0.5u ng=1 as={ratio*tail*0.5u*0.34u} ad={ratio*tail*0.5u*0.34u} ps={2*(ratio*tail*0.5u+0.34u)} pd={2*(ratio*tail*0.5u+0.34u)}

* cmfb, one difference pair for each output against VCM
XMC5 CT1 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC6 CT2 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/ID 30, l 2u: 31 nA/um
XMC1 CP FP CT1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 CD VCM CT1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 CP FN CT2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC4 CD VCM CT2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 26, l 1u: 60 nA/um
XMPC CP CP VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMPD CD CD VDD VDD sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMPC1 FXP CP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2 FXN CP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input common-mode clamp
* A clipped stage output drives the active resistors hard one way and the follower in
* servo_rs runs out of headroom near VDD, so the resistors pump charge into AP and AN and
* nothing else returns their common mode. Each pmos conducts once its input rises about
* 0.15 V above VCM. Its body at VDD and its 8u length hold the leak at rest to 0.03 nA
* at ff_hot, which would otherwise divide the servo's DC loop gain.
* KR sits one nmos VGS below VCM from a follower of its own: a gate on the cmfb tails
* would follow OP and ON and feed the servo output back to its input in a burst.
XMKR VDD VCM KR VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMKS KR NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1 VSS KR AP VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK2 VSS KR AN VDD sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCW1 XP VSS cparasitic c=5f
XCW2 XN VSS cparasitic c=5f
XCW3 FXP VSS cparasitic c=5f
XCW4 FXN VSS cparasitic c=5f
XCW5 CP VSS cparasitic c=5f
XCW6 TL VSS cparasitic c=5f
XCW7 OP VSS cparasitic c=5f
XCW8 ON VSS cparasitic c=5f
.ends servo_ota

* Active resistor from A to B, about 13.9 MOhm at tt in servo 1 and 12.5 MOhm in servos 2
* and 3. Two equal halves share a well at the centre tap T, and their gate G sits one
* replica VSG below T, so conduction is odd in V(A,B) and limits near 2.3 UT/Rs.
.subckt servo_rs A B NB VDD VSS length=3.6u
* The halves sit at the replica's inversion coefficient, near 0.2, whatever their length,
* so their linearity does not change with it. l 3.6u: about 4.6 nA forward current each.
XMRA A G T T sg13_lv_pmos w=0.4u l={length} ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMRB B G T T sg13_lv_pmos w=0.4u l={length} ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* follower: ML1 and ML2 compare T with S2, and ML5 feeds S2 with ML1's current, so
* S2 follows T without drawing current from it. ML4 copies ML3 so that both drains
* sit at the same voltage and the nmos drain dependence cancels over the swing of T.
* gm/ID 32, l 4u: 6.5 nA/um
XML1 D T S1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2 Q S2 S1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 24, l 4u: 26 nA/um
XML3 D D VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML4 Q Q VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML5 S2 D VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica, six fingers of a half, carrying about 26 nA from IB
XML6 G G S2 S2 sg13_lv_pmos w=2.4u l=3.6u ng=6 as=0.816p ad=0.816p ps=8.88u pd=8.88u

* cascoded sinks, so the replica current does not move with G
XML7 G NB HG VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML8 HG NB VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XML9 S1 NB HS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML10 HS NB VSS VSS sg13_lv_nmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u

* wire loads
XCW1 T VSS cparasitic c=5f
XCW2 G VSS cparasitic c=5f
XCW3 S2 VSS cparasitic c=5f
.ends servo_rs
