.subckt opamp INP INN OUTP OUTN VCM IB VDD VSS
XCCP zerop OUTP cap_cmim w=13u l=13u
XCSP OUTP sense cap_cmim w=11.5u l=11.5u
.ends opamp
