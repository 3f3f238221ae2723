.subckt bias VDD VSS IB1 IB2 IB3 IB4 IB5 IB6 VCM

* beta multiplier, K = 4, 1 uA a branch
* each nmos unit is a self-cascode: 5u/4u below (gm/ID 20, l 4u: 0.2 uA/um) and
* 20u/2u above (gm/ID 27, l 2u), whose drain takes up the drain-voltage gap between
* the two branches, so the core moves 1.4% over the supply range instead of 8%
XM1 VN VN N1 VSS sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1S N1 VN VSS VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2A NB VN N2 VSS sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2AS N2 VN NR VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2B NB VN N2 VSS sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2BS N2 VN NR VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2C NB VN N2 VSS sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2CS N2 VN NR VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2D NB VN N2 VSS sg13_lv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2DS N2 VN NR VSS sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* RB about 59 kOhm (227 squares), trimmed in simulation for 0.95 uA at tt, which keeps
* the chain under 100 uW at ff_hot where the weak-inversion current runs 43% high
XRB NR VSS VSS rppd w=1u l=37u b=5

* pmos mirror, unit 5u/2u for 0.5 uA (gm/ID 20, l 2u: 0.1 uA/um)
XM3A VN NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM3B VN NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4A NB NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4B NB NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* outputs, one unit each (gm/gds 290, 0.8% from 0.25 V to 0.5 V)
XMO1 IB1 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO2 IB2 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO3 IB3 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO4 IB4 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO5 IB5 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO6 IB6 NB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* NX is held low by XCX from power-on, so XMS feeds VN until the core runs. A fifth
* of an output unit (0.1 uA) then charges NX to VDD in about 1 us and XMS is off with
* zero VSG. Nothing pulls NX down, so no current is drawn once started.
XMS VN NX VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMX NX NB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCX NX VSS cap_cmim w=10u l=10u

* common-mode divider, 1 MOhm a side (3800 squares)
XRT VDD VCM VSS rppd w=0.5u l=119.5u b=15
XRL VCM VSS VSS rppd w=0.5u l=119.5u b=15
XCM VCM VSS cap_cmim w=26u l=26u

* wire loads
XCW1 VN VSS cparasitic c=5f
XCW2 NB VSS cparasitic c=10f
XCW3 NR VSS cparasitic c=3f
XCW4 NX VSS cparasitic c=2f
.ends bias
