* VGA input-referred noise at maximum gain, 100 Hz to 10 kHz
.param i2=0.35u
.param ratio=10

vdd vdd 0 {vdd}
vref vref 0 0.55
vcm cm 0 0.55
vin dp cm dc 0 ac 1
einp inp cm dp cm 0.5
einn inn cm dp cm -0.5
iin1 vdd iin1 {ratio*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

.control
* the post script integrates the input-referred density over the band
noise v(out, vref) vin dec 20 100 10k
setplot noise1
wrdata noise_in.txt inoise_spectrum
.endc
.end
