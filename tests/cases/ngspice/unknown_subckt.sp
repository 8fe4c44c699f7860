unknown subcircuit: x1 names a subcircuit that no file defines
v1 a 0 1
x1 a 0 nosuch
r1 a 0 1k
.tran 1p 1n
.end
