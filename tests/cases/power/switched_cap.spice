* Stand-in flop for tests/test_power.py, written for it: while CLK is high a 100 fF capacitor
* hangs on VDD through a 100 ohm switch, while CLK is low it is emptied into VSS, so VDD gives
* C VDD^2 each cycle and nothing else. Q and Q_N are square waves of twice the 2 ns clock period
* (a divider at 500 MHz) from sources of their own, which VDD does not feed.
.subckt switched_cap D CLK Q Q_N VDD VSS
.model sw_high SW vt=0.6 vh=0.05 ron=100 roff=1e15
* on while v(VSS) - v(CLK) is above -0.55 V, that is while CLK is below 0.55 V
.model sw_low SW vt=-0.6 vh=0.05 ron=100 roff=1e15
s_up VDD x CLK VSS sw_high
s_down x VSS VSS CLK sw_low
c_x x VSS 100f
vq q_src VSS pulse(0 1.2 0.5n 20p 20p 1.98n 4n)
vqn qn_src VSS pulse(1.2 0 0.5n 20p 20p 1.98n 4n)
r_q q_src Q 100
r_qn qn_src Q_N 100
.ends switched_cap
