* VGA DC input current at the two ends of the control range
.param i2=0.35u
.csparam iref={i2/4}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 0.55
vinn inn 0 0.55
iin1 vdd iin1 {0.5*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
* the larger of two values is (a + b + |a - b|)/2
op
let low_p = abs(i(vinp))
let low_n = abs(i(vinn))
let low = (low_p + low_n + abs(low_p - low_n))/2
set low = $&low

alter iin1 dc = 10*iref
op
let high_p = abs(i(vinp))
let high_n = abs(i(vinn))
let high = (high_p + high_n + abs(high_p - high_n))/2

let iin_na = 1e9*($low + high + abs($low - high))/2
print iin_na
.endc
.end
