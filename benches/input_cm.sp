* VGA gain law at I1/I2 = 1 and 10 and THD at 0 dB, at input common modes 0.45 V and 0.65 V
.param i2=0.35u
.param cm=0.45
.param frequency=1k
.param vpp=150m
.param settle=1
.param periods=1
.param points=128
.csparam iref={i2/4}
.csparam frequency={frequency}
.csparam step={1/(frequency*points)}
.csparam start={settle/frequency}
.csparam stop={(settle + periods)/frequency}

* vref stays at 0.55 V while the inputs move
vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 dc {cm} ac 0.5 sin({cm} {vpp/4} {frequency})
vinn inn 0 dc {cm} ac 0.5 180 sin({cm} {-vpp/4} {frequency})
iin1 vdd iin1 {i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* the thd bench's tolerances, and KLU for speed
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.option klu

.control
* common mode 0.45 V
ac lin 3 90 110
meas ac gain_r1 find vdb(out) at=100
set error_r1_cm0p45 = $&gain_r1
alter iin1 dc = 10*iref
ac lin 3 90 110
meas ac gain_r10 find vdb(out) at=100
set error_r10_cm0p45 = $&gain_r10
alter iin1 dc = iref
tran $&step $&stop $&start $&step
linearize v(out)
wrdata thd_cm0p45.txt v(out)

* common mode 0.65 V, from a fresh operating point
alterparam cm=0.65
reset
ac lin 3 90 110
meas ac gain_r1 find vdb(out) at=100
set error_r1_cm0p65 = $&gain_r1
alter iin1 dc = 10*iref
ac lin 3 90 110
meas ac gain_r10 find vdb(out) at=100
set error_r10_cm0p65 = $&gain_r10
alter iin1 dc = iref
tran $&step $&stop $&start $&step
linearize v(out)
wrdata thd_cm0p65.txt v(out)

let error_r1_cm0p45_db = $error_r1_cm0p45
let error_r10_cm0p45_db = $error_r10_cm0p45 - 20
let error_r1_cm0p65_db = $error_r1_cm0p65
let error_r10_cm0p65_db = $error_r10_cm0p65 - 20
print error_r1_cm0p45_db error_r10_cm0p45_db error_r1_cm0p65_db error_r10_cm0p65_db
.endc
.end
