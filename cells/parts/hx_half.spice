* hx_half: one half of a hardened section (architecture section 2): the devices that hold one
* value, on n-node na and p-node pa, against the other half's nb and pb.
*   strong n pull-down of na, gated by nb       (M3 / M5 of the Idaho paper's section)
*   weak n pull-up of na, gated by pa           (M2 / M4), a stack of 2 minimum devices
*   strong p pull-up of pa, gated by pb         (M12 / M14)
*   weak p pull-down of pa, gated by na         (M13 / M15), a stack of 2 minimum devices
*   n and p pass devices from D, open while CK = 1, CKN = 0   (M1, M11 / M6, M16)
* Weak devices are written as drawn: series stacks of minimum-length devices (review R1); first
* sizing k = 2 of 0.15/0.13 um, the hardness sizing study comes later.
* A section is two halves, one holding n1 and p1, the other n2 and p2, so that the vulnerable
* pairs (n1 with p2, n2 with p1) lie in different halves. Laid out once per build by lclayout.
.subckt hx_half D CK CKN na pa nb pb VDD VSS
XMstrong_n na nb VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XMweak_n1 VDD pa wn VSS sg13_lv_nmos w=0.15u l=0.13u
XMweak_n2 wn pa na VSS sg13_lv_nmos w=0.15u l=0.13u
XMstrong_p pa pb VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMweak_p1 pa na wp VDD sg13_lv_pmos w=0.15u l=0.13u
XMweak_p2 wp na VSS VDD sg13_lv_pmos w=0.15u l=0.13u
XMpass_n D CK na VSS sg13_lv_nmos w=0.30u l=0.13u
XMpass_p D CKN pa VDD sg13_lv_pmos w=0.42u l=0.13u
.ends hx_half
