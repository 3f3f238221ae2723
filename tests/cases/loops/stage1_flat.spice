* stage1 as an extraction writes it: fingers and segments apart, one finger with drain and source swapped
.subckt stage1 INP INN OUTP OUTN VCM VDD VSS
X0 xamp_firstn sump xamp_tail VSS sg13_lv_nmos w=1u l=1u
X1 xamp_tail sump xamp_firstn VSS sg13_lv_nmos w=1u l=1u
X2 xamp_firstp sumn xamp_tail VSS sg13_lv_nmos w=1u l=1u
X3 xamp_firstp sumn xamp_tail VSS sg13_lv_nmos w=1u l=1u
X4 OUTP xamp_firstn VDD VDD sg13_lv_pmos w=1u l=1u
X5 xamp_firstn net_1 VSS rppd w=0.5u l=50u
X6 net_1 xamp_zerop VSS rppd w=0.5u l=50u
X7 sump xamp_detect VDD VDD sg13_lv_pmos w=1u l=1u
X8 INP net_2 VSS rppd w=0.5u l=50u
X9 net_2 sumn VSS rppd w=0.5u l=50u
X10 OUTP sumn VSS rppd w=0.5u l=401.5u
Cw1 sump VSS 1f
.ends stage1
