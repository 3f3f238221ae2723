.subckt stage1 INP INN OUTP OUTN VCM IBA IBS VDD VSS

* inverting gain of 10.2 per side
* rppd w 0.5u: 507.8 ohm/um plus 141 ohm of heads at tt
XRINP INP SUMN VSS rppd w=0.5u l=39.1u
XRINN INN SUMP VSS rppd w=0.5u l=39.1u
XRFP OUTP SUMN VSS rppd w=0.5u l=401.5u
XRFN OUTN SUMP VSS rppd w=0.5u l=401.5u

* servo injection at twice rf
XRJP SERVOP SUMN VSS rppd w=0.5u l=803.2u
XRJN SERVON SUMP VSS rppd w=0.5u l=803.2u

XAMP SUMP SUMN OUTP OUTN VCM IBA VDD VSS opamp_ln
XSERVO OUTP OUTN SERVOP SERVON VCM IBS VDD VSS servo

.ends stage1
