* VGA supply rejection at 1 kHz at I1/I2 = 0.5, 1, 3.16 and 10
.param i2=0.35u
.csparam iref={i2/4}

vdd vdd 0 dc {vdd} ac 0
vref vref 0 0.55
vcm cm 0 0.55
vin dp cm dc 0 ac 1
einp inp cm dp cm 0.5
einn inn cm dp cm -0.5
iin1 vdd iin1 {i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
* At each setting the differential gain, then the gain from vdd, each source alone. The
* post script takes the least of the four.

* minimum gain
alter iin1 dc = 0.5*iref
alter vin acmag = 1
alter vdd acmag = 0
ac lin 3 900 1.1k
meas ac signal find vm(out) at=1k
set signal = $&signal
alter vin acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
meas ac supply find vm(out) at=1k
let psrr_r0p5_db = 20*log10($signal/supply)
print psrr_r0p5_db

* unity ratio
alter iin1 dc = iref
alter vin acmag = 1
alter vdd acmag = 0
ac lin 3 900 1.1k
meas ac signal find vm(out) at=1k
set signal = $&signal
alter vin acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
meas ac supply find vm(out) at=1k
let psrr_r1_db = 20*log10($signal/supply)
print psrr_r1_db

* ratio 3.16
alter iin1 dc = 3.16*iref
alter vin acmag = 1
alter vdd acmag = 0
ac lin 3 900 1.1k
meas ac signal find vm(out) at=1k
set signal = $&signal
alter vin acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
meas ac supply find vm(out) at=1k
let psrr_r3p16_db = 20*log10($signal/supply)
print psrr_r3p16_db

* maximum gain
alter iin1 dc = 10*iref
alter vin acmag = 1
alter vdd acmag = 0
ac lin 3 900 1.1k
meas ac signal find vm(out) at=1k
set signal = $&signal
alter vin acmag = 0
alter vdd acmag = 1
ac lin 3 900 1.1k
meas ac supply find vm(out) at=1k
let psrr_r10_db = 20*log10($signal/supply)
print psrr_r10_db
.endc
.end
