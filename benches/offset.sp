* VGA input-referred DC offset at maximum gain
.param i2=0.35u
.param ratio=10

vdd vdd 0 {vdd}
vref vref 0 0.55
vcm cm 0 0.55
vin dp cm dc 0
einp inp cm dp cm 0.5
einn inn cm dp cm -0.5
iin1 vdd iin1 {ratio*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
op
let shift = v(out) - v(vref)
set shift = $&shift
tf v(out, vref) vin
let gain = transfer_function
let vos_mv = 1e3*$shift/gain
print gain vos_mv
.endc
.end
