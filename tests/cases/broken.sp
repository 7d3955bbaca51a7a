deck with an unknown subcircuit
vdd vdd 0 1.8
xcore vdd 0 nosuch
.control
op
.endc
.end
