switch on-resistance over the signal range
.include $ROOT/build/xschem/tgate.spice

* sweep a closed transmission gate with 10 mV across it
xsw a b en enb vdd 0 tgate
vsupply vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.01
vacross a b 0.01

.dc va 0.01 {vdd} 0.01

.control
set num_threads=1
run
let ron = 0.01 / abs(i(vacross))
meas dc ron_worst max ron
let ron_kohm = ron_worst / 1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
