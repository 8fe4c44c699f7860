* two_nodes: a made-up extracted netlist for tests/test_wiring.py; n1 carries 1 + 2 + 0.5 = 3.5 fF
* and ck 2 + 4 = 6 fF
.subckt two_nodes D GATE VDD VSS
Cw0 n1 VSS 1f
Cw1 n1 ck 2e-15
Cw2 VDD n1 0.5f
Cw3 ck VSS 4.0e-15
X0 n1 ck VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends two_nodes
.subckt other A VSS
Cw0 A VSS 9f
.ends other
