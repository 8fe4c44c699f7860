* Made-up cell for the direction of a hit: a net with n-type source/drain only (nn), p-type
* only (pp), both (np), a gate only (gg), and devices written over continuation lines.
.subckt diffusion A Y VDD VSS
XM1 nn A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2 pp A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM3 np gg VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM4 VDD nn np
+ VDD sg13_lv_pmos w=0.3u l=0.13u
XM5 Y pp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 gg VSS 1f
.ends
.subckt other nn VSS
XM1 nn nn VSS VSS sg13_lv_pmos w=0.3u l=0.13u
.ends
