* stage 1 as an extraction writes it: flat, inner nets named after their instances
.subckt stage1 INP INN OUTP OUTN VCM IBA IBS VDD VSS
X0 OUTP SUMN VSS rppd w=0.5u l=401.5u
X1 xamp_zerop OUTP cap_cmim w=13u l=13u
X2 OUTP xamp_sense cap_cmim w=11.5u l=11.5u
X3 SERVON xservo_ap cap_cmim w=51.5u l=51.5u
X4 SERVOP xservo_an cap_cmim w=51.5u l=51.5u
X5 SERVOP SERVON cap_cmim w=11u l=11u
C6 SERVOP VSS 1.2f
.ends stage1
