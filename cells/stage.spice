.subckt stage INP INN OUTP OUTN VCM IBA IBS VDD VSS

* inverting gain of 10.2 per side, five times stage 1's impedance
XRINP INP SUMN VSS rppd w=0.5u l=196.7u
XRINN INN SUMP VSS rppd w=0.5u l=196.7u
XRFP OUTP SUMN VSS rppd w=0.5u l=2008.4u
XRFN OUTN SUMP VSS rppd w=0.5u l=2008.4u

XRJP SERVOP SUMN VSS rppd w=0.5u l=4017u
XRJN SERVON SUMP VSS rppd w=0.5u l=4017u

XAMP SUMP SUMN OUTP OUTN VCM IBA VDD VSS opamp
XSERVO OUTP OUTN SERVOP SERVON VCM IBS VDD VSS servo ratio=2 tail=1 rs_length=3.2u cs_width=44.72u

* wire loads
XCW1 SUMP VSS cparasitic c=20f
XCW2 SUMN VSS cparasitic c=20f
XCW3 OUTP VSS cparasitic c=30f
XCW4 OUTN VSS cparasitic c=30f
XCW5 SERVOP VSS cparasitic c=20f
XCW6 SERVON VSS cparasitic c=20f
.ends stage
