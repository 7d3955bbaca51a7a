deck that outlasts its time-out
vin in 0 1
rin in 0 1k
.control
op
shell sleep 20
.endc
.end
