* a stand-in for the kit baseline: a capacitor from CLK to VSS; Q follows D through a resistor and
* Q_N has one to VSS, so that both outputs have a DC path
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cclk CLK VSS 4f
rq Q D 1meg
rqn Q_N VSS 1meg
.ends sg13g2_dfrbp_1
