* VGA supply current at maximum gain, control currents included
.param i2=0.35u
.param ratio=10

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 0.55
vinn inn 0 0.55
iin1 vdd iin1 {ratio*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc
.end
