* a stand-in for a cell: known capacitors on the inputs and nothing else active
.subckt capcell D GATE Q Q_N VDD VSS
cd D VSS 10f
cg GATE VSS 4f
rq Q VSS 1meg
rqn Q_N VDD 1meg
.ends capcell
