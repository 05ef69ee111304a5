* VGA gain step as an AGC's attack moves it: I1/I2 ramped from 1 to 10 in 1 ms and back
.param i2=0.35u
.param input=10m
.csparam iref={i2/4}

* The ratio I1/I2 is the control voltage ctl, so that the record carries the ramps.
* Ramp up at 0.2 ms, hold 1.5 ms, ramp down, hold 1.5 ms. Then 10 us edges up and back and
* 1 us edges up and back, 300 us apart, whose figures are printed with no limit.
vctl ctl 0 pwl(0 1 0.2m 1 1.2m 10 2.7m 10 3.7m 1 5.2m 1
+ 5.21m 10 5.5m 10 5.51m 1 5.8m 1 5.801m 10 6.1m 10 6.101m 1 6.4m 1)
giin1 vdd iin1 ctl 0 {i2/4}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 dc {0.55 + input/2}
vinn inn 0 dc {0.55 - input/2}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* At the default reltol the 1 us step's peak reads 4 % low. KLU for speed.
.options reltol=1e-4
.option klu

.control
set wr_singlescale
* The DC operating points at both settings with the same input, which the settling is
* timed against
dc vctl 1 10 9
wrdata step_dc.txt v(ctl) v(out) v(vref) v(inp)-v(inn)

* 10 mV differential input, for the settling
tran 1u 6.4m 0 2u
wrdata step_signal.txt v(ctl) v(out) v(vref)

* no input, for the departure of the output
alter vinp dc = 0.55
alter vinn dc = 0.55
tran 1u 6.4m 0 2u
wrdata step_quiet.txt v(ctl) v(out) v(vref)
.endc
.end
