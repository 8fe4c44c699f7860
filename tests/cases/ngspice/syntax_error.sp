syntax error: c1 has one node and no value
v1 a 0 1
r1 a 0 1k
c1 a
.tran 1p 1n
.end
