figures from a passing run
vin in 0 sin(0 1 100meg)
rs in out 1k
cl out 0 1.59155p

.control
tran 10p 40n
meas tran period trig v(in) val=0 rise=2 targ v(in) val=0 rise=3
meas tran vout_max max v(out) from=20n to=40n
let frequency_mhz = 1e-6 / period
let gain_db = 20 * log10(vout_max)
echo "frequency_mhz = $&frequency_mhz"
echo "gain_db = $&gain_db"
.endc
.end
