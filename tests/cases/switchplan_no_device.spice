* a subcircuit with no device
.subckt empty A B
.ends
