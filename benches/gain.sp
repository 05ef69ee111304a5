* VGA gain law and bandwidth at I1/I2 = 0.5, 1, 3.16 and 10, into 5 pF
.param i2=0.35u
.csparam iref={i2/4}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 dc 0.55 ac 0.5
vinn inn 0 dc 0.55 ac 0.5 180
iin1 vdd iin1 {i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
* Each setting's gain at 100 Hz and its -3 dB point; the post script takes the least of
* the four bandwidths.

* minimum gain
alter iin1 dc = 0.5*iref
ac dec 40 100 10meg
meas ac gain_r0p5 find vdb(out) at=100
let corner_db = gain_r0p5 - 3
meas ac bw_r0p5 when vdb(out)=corner_db fall=1
set gain_r0p5 = $&gain_r0p5
set bw_r0p5 = $&bw_r0p5

* unity ratio, with the output level
alter iin1 dc = iref
op
let vout_r1_v = v(out)
print vout_r1_v
ac dec 40 100 10meg
meas ac gain_r1 find vdb(out) at=100
let corner_db = gain_r1 - 3
meas ac bw_r1 when vdb(out)=corner_db fall=1
set gain_r1 = $&gain_r1
set bw_r1 = $&bw_r1

* ratio 3.16
alter iin1 dc = 3.16*iref
ac dec 40 100 10meg
meas ac gain_r3p16 find vdb(out) at=100
let corner_db = gain_r3p16 - 3
meas ac bw_r3p16 when vdb(out)=corner_db fall=1
set gain_r3p16 = $&gain_r3p16
set bw_r3p16 = $&bw_r3p16

* maximum gain, with the output level
alter iin1 dc = 10*iref
op
let vout_r10_v = v(out)
print vout_r10_v
ac dec 40 100 10meg
meas ac gain_r10 find vdb(out) at=100
let corner_db = gain_r10 - 3
meas ac bw when vdb(out)=corner_db fall=1
set gain_r10 = $&gain_r10
set bw = $&bw

let error_r1_db = $gain_r1
let error_r3p16_db = $gain_r3p16 - 20*log10(3.16)
let error_r10_db = $gain_r10 - 20
let range_db = $gain_r10 - $gain_r0p5
let bw_khz = $bw/1e3
let bw_r0p5_khz = $bw_r0p5/1e3
let bw_r1_khz = $bw_r1/1e3
let bw_r3p16_khz = $bw_r3p16/1e3
print error_r1_db error_r3p16_db error_r10_db range_db bw_khz
print bw_r0p5_khz bw_r1_khz bw_r3p16_khz
.endc
.end
