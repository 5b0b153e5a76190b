benches unknown subcircuit
v1 a 0 1
x1 a 0 benches_nosuch
.op
.end
