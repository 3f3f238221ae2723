.subckt servo SP SN OP ON VCM IB VDD VSS ratio=4.25 tail=2
XOTA AP AN OP ON VCM IB VDD VSS servo_ota ratio={ratio} tail={tail}
XNET SP SN OP ON AP AN VDD VSS servo_network
.ends servo

.subckt servo_network SP SN OP ON AP AN VDD VSS
XCSP ON AP cap_cmim w=51.5u l=51.5u
XCSN OP AN cap_cmim w=51.5u l=51.5u
.ends servo_network

.subckt servo_ota AP AN OP ON VCM IB VDD VSS ratio=4.25 tail=2
XCC OP ON cap_cmim w={sqrt(ratio*tail*110)*1u} l={sqrt(ratio*tail*110)*1u}
.ends servo_ota
