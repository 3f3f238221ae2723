.subckt tacit_servo INP INN OUTP OUTN VCM VDD VSS
XS1 INP INN OUTP OUTN VCM VDD VSS stage1
.ends tacit_servo

.subckt stage1 INP INN OUTP OUTN VCM VDD VSS
XRINP INP SUMN VSS rppd w=0.5u l=100u
XRFP OUTP SUMN VSS rppd w=0.5u l=401.5u
XAMP SUMP SUMN OUTP OUTN VCM VDD VSS amp
XCW1 SUMP VSS cparasitic c=10f
.ends stage1

.subckt amp INP INN OUTP OUTN VCM VDD VSS
XM1 firstn INP tail VSS sg13_lv_nmos w=2u l=1u ng=2
XM2 firstp INN tail VSS sg13_lv_nmos w=2u l=1u ng=2
XM6 OUTP firstn VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XRZP firstn zerop VSS rppd w=0.5u l=100u
XSW INP detect VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XCW1 firstn VSS cparasitic c=5f
.ends amp
