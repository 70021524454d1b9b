Deck with an unknown model, which ngspice refuses

x1 a 0 nokit_no_such_subcircuit
r1 a 0 1k

.control
op
.endc
.end
