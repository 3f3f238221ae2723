.subckt tacit_servo INP INN OUTP OUTN VCM VDD VSS
XBIAS VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 VCM bias
XS1 INP INN OUT1P OUT1N VCM IB1 IB2 VDD VSS stage1
XS2 OUT1P OUT1N OUT2P OUT2N VCM IB3 IB4 VDD VSS stage
XS3 OUT2P OUT2N OUTP OUTN VCM IB5 IB6 VDD VSS stage
.ends tacit_servo
