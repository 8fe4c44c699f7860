* A lone capacitor node n1 with an ideal latch threshold: a weak restoring current pulls n1 to
* VDD above VDD/2 and to 0 below it, with a time constant C/g of 50 ns, long against the hit,
* so the critical charge is C * VDD/2. C = 166.7 fF and VDD = 1.2 V give 100 fC.
.subckt lone D CLK VDD VSS
C1 n1 VSS 166.7f
B1 VSS n1 I = 3.334e-6 * (0.6 * (1 + tanh((v(n1, VSS) - 0.6) / 0.01)) - v(n1, VSS))
.ends
