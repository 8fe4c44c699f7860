* hx_inputs: the input stage of a sequential cell: DN from D, and the clock buffered as
* CKN = not CLK, CK = not CKN, so the pass devices see matched internal edges.
* Laid out once per build by lclayout.
.subckt hx_inputs D CLK DN CK CKN VDD VSS
XMDN_n DN D VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMDN_p DN D VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XMCKN_n CKN CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMCKN_p CKN CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
XMCK_n CK CKN VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMCK_p CK CKN VDD VDD sg13_lv_pmos w=0.96u l=0.13u
.ends hx_inputs
