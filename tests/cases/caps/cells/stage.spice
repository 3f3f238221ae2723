.subckt stage INP INN OUTP OUTN VCM IBA IBS VDD VSS
XRFP OUTP SUMN VSS rppd w=0.5u l=2008.4u
XAMP SUMP SUMN OUTP OUTN VCM IBA VDD VSS opamp
XSERVO OUTP OUTN SERVOP SERVON VCM IBS VDD VSS servo ratio=2 tail=1
.ends stage
