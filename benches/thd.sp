* VGA harmonic distortion at 0 dB: 1 kHz, 150 mVpp differential, into 5 pF
.param i2=0.35u
.param ratio=1
.param frequency=1k
.param vpp=150m
.param settle=1
.param periods=1
.param points=128
.csparam frequency={frequency}
.csparam step={1/(frequency*points)}
.csparam start={settle/frequency}
.csparam stop={(settle + periods)/frequency}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 dc 0.55 sin(0.55 {vpp/4} {frequency})
vinn inn 0 dc 0.55 sin(0.55 {-vpp/4} {frequency})
iin1 vdd iin1 {ratio*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* Tight tolerances keep the solver's own error below -80 dBc.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
.option klu

.control
* whole periods after settling, at a fixed step; the post script takes the FFT
tran $&step $&stop $&start $&step
linearize v(out)
wrdata thd_out.txt v(out)
fourier $&frequency v(out)
.endc
.end
