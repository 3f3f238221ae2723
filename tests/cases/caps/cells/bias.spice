.subckt bias VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 VCM
XCX NX VSS cap_cmim w=10u l=10u
XRT VDD VCM VSS rppd w=0.5u l=119.5u b=15
.ends bias
