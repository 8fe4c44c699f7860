* made-up netlist for tests/test_sizing.py: a clock inverter of each stage, a pass device of
* each type and a storage device, in the form of an extracted hx_dfxp_1
.subckt hx_dfxp_1 D CLK Q Q_N VDD VSS
X0 ckn CLK VDD VDD sg13_lv_pmos ad=0.5424p pd=3.05u as=0.3984p ps=1.79u w=0.96u l=0.13u pre_layout=0
X1 ck ckn VSS VSS sg13_lv_nmos ad=0.3616p pd=2.41u as=0.3616p ps=2.41u w=0.64u l=0.13u pre_layout=0
X2 m_n1 ckn D VSS sg13_lv_nmos ad=0.27705p pd=1.67u as=0.1695p ps=1.73u w=0.3u l=0.13u pre_layout=0
X3 D ck m_p1 VDD sg13_lv_pmos ad=0.2373p pd=1.97u as=0.33815p ps=1.83u w=0.42u l=0.13u pre_layout=0
X4 VSS m_n2 m_n1 VSS sg13_lv_nmos ad=0.4746p pd=2.81u as=0.27705p ps=1.67u w=0.84u l=0.13u pre_layout=0
C0 ck VSS 1.5f
.ends
