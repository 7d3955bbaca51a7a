deck whose measure finds nothing but exits with 0
vin in 0 sin(0 1 100meg)
rin in 0 1k
.control
tran 100p 20n
meas tran late when v(in)=2 rise=1
echo "late = $&late"
.endc
.end
