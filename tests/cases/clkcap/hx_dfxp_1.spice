* a stand-in for hx_dfxp_1: a capacitor from CLK to VSS; Q follows D through a resistor and
* Q_N has one to VSS, so that both outputs have a DC path
.subckt hx_dfxp_1 D CLK Q Q_N VDD VSS
cclk CLK VSS 10f
rq Q D 1meg
rqn Q_N VSS 1meg
.ends hx_dfxp_1
