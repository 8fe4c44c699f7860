* hx_dlxp_1: hardened latch, transparent while GATE = 1; one hardened section
* (cells/parts/hx_section.spice), its input stage and split-gate output buffers.
* Storage nodes n1 n2 p1 p2 (cells/hx_dlxp_1/storage.toml).
.include ../parts/hx_section.spice
.include ../parts/hx_inputs.spice
.include ../parts/hx_outbuf.spice
.subckt hx_dlxp_1 D GATE Q Q_N VDD VSS
xin D GATE dn ck ckn VDD VSS hx_inputs
xsec D dn ck ckn n1 n2 p1 p2 VDD VSS hx_section
xout n1 n2 p1 p2 Q Q_N VDD VSS hx_outbuf
.ends hx_dlxp_1
