* hx_outbuf: the split-gate output buffers of one section (architecture section 2, M17/M7, M18/M8):
* each pMOS is gated from the n-half, each nMOS from the p-half, so a hit on one half alone
* turns only one device of a buffer. Laid out once per build by lclayout.
.subckt hx_outbuf n1 n2 p1 p2 Q QN VDD VSS
XM17 QN n1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XM7 QN p1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XM18 Q n2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XM8 Q p2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends hx_outbuf
