* VGA supply rejection at 1 kHz: differential gain over the gain from vdd to the output
.param i2=0.35u
.param ratio=10

vdd vdd 0 dc {vdd} ac 0
vref vref 0 0.55
vcm cm 0 0.55
vin dp cm dc 0 ac 1
einp inp cm dp cm 0.5
einn inn cm dp cm -0.5
iin1 vdd iin1 {ratio*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
* differential input alone, then the supply alone
ac lin 3 900 1.1k
meas ac signal find vm(out) at=1k
set signal = $&signal
alter vin acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
meas ac supply find vm(out) at=1k
let psrr_db = 20*log10($signal/supply)
print psrr_db
.endc
.end
