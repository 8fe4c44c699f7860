* hx_section: one hardened storage section (Idaho paper, "SEU Hardening of CMOS Memory Circuits",
* Figures 1, 5, 6; architecture section 2). n1, n2 touch only n-channel devices, p1, p2 only
* p-channel devices; n1 and p1 hold the same value, n2 and p2 the other. It is two halves
* (cells/parts/hx_half.spice): xa holds n1 and p1 from D, xb holds n2 and p2 from DN.
.include hx_half.spice
.subckt hx_section D DN CK CKN n1 n2 p1 p2 VDD VSS
xa D CK CKN n1 p1 n2 p2 VDD VSS hx_half
xb DN CK CKN n2 p2 n1 p1 VDD VSS hx_half
.ends hx_section
