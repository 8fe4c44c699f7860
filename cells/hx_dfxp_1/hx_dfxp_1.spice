* hx_dfxp_1: hardened rising-edge flip-flop; two hardened sections (cells/parts/hx_section.spice)
* as master and slave, one input stage, a master-to-slave stage and the output buffers
* (Idaho paper, "SEU Hardening of CMOS Memory Circuits", "Flip Flop Design", Figure 6).
*   xin   DN = not D, CKN = not CLK, CK = not CKN
*   xm    master section: its pass devices open while CLK = 0 (CKN on the n-pass gates)
*   xmo   master-to-slave stage: split-gate buffers, m_q = master's value, m_qn its complement
*   xs    slave section: its pass devices open while CLK = 1 (CK on the n-pass gates)
*   xout  split-gate output buffers: Q = slave's value, Q_N its complement
* Storage nodes m_n1 m_n2 m_p1 m_p2 and s_n1 s_n2 s_p1 s_p2 (cells/hx_dfxp_1/storage.toml).
.include ../parts/hx_section.spice
.include ../parts/hx_inputs.spice
.include ../parts/hx_outbuf.spice
.subckt hx_dfxp_1 D CLK Q Q_N VDD VSS
xin D CLK dn ck ckn VDD VSS hx_inputs
xm D dn ckn ck m_n1 m_n2 m_p1 m_p2 VDD VSS hx_section
xmo m_n1 m_n2 m_p1 m_p2 m_q m_qn VDD VSS hx_outbuf
xs m_q m_qn ck ckn s_n1 s_n2 s_p1 s_p2 VDD VSS hx_section
xout s_n1 s_n2 s_p1 s_p2 Q Q_N VDD VSS hx_outbuf
.ends hx_dfxp_1
