* VGA output step at a gain change with no input: DC output at I1/I2 = 10 less that at 1
.param i2=0.35u
.csparam iref={i2/4}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 0.55
vinn inn 0 0.55
iin1 vdd iin1 {i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
op
let low = v(out)
set low = $&low
alter iin1 dc = 10*iref
op
let step_mv = 1e3*(v(out) - $low)
print step_mv
.endc
.end
