* VGA stack headroom: node voltages of OTA1 cell 1 and OTA2 at I1/I2 = 0.5 and 10
.param i2=0.35u

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 0.55
vinn inn 0 0.55
iin1 vdd iin1 {0.5*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

.control

* minimum gain
op
let r0p5_out_v = v(out)
let r0p5_iin1_vds = v(iin1)
let r0p5_iin2_vds = v(iin2)
let r0p5_ota1_tail_vds = v(xdut.tail1)
let r0p5_ota1_degeneration_vds = v(xdut.xota1.sa) - v(xdut.tail1)
let r0p5_ota1_pair_vds = v(xdut.xota1.da) - v(xdut.xota1.sa)
let r0p5_ota1_load_vsd = v(vdd) - v(xdut.xota1.ya)
let r0p5_ota1_input_cascode_vsd = v(xdut.xota1.ya) - v(xdut.xota1.da)
let r0p5_ota1_copy_vsd = v(vdd) - v(xdut.xota1.pc)
let r0p5_ota1_pmos_cascode_vsd = v(xdut.xota1.pc) - v(out)
let r0p5_ota1_nmos_mirror_vds = v(xdut.xota1.nc)
let r0p5_ota1_nmos_cascode_vds = v(out) - v(xdut.xota1.nc)
let r0p5_ota2_tail_vds = v(xdut.tail4)
let r0p5_ota2_pair_vds = v(xdut.xota4.da) - v(xdut.xota4.sa)
print r0p5_out_v r0p5_iin1_vds r0p5_iin2_vds r0p5_ota1_tail_vds r0p5_ota1_degeneration_vds r0p5_ota1_pair_vds
print r0p5_ota1_load_vsd r0p5_ota1_input_cascode_vsd r0p5_ota1_copy_vsd r0p5_ota1_pmos_cascode_vsd
print r0p5_ota1_nmos_mirror_vds r0p5_ota1_nmos_cascode_vds r0p5_ota2_tail_vds r0p5_ota2_pair_vds

* maximum gain
alter iin1 dc = 10*0.35e-6/4
op
let r10_out_v = v(out)
let r10_iin1_vds = v(iin1)
let r10_iin2_vds = v(iin2)
let r10_ota1_tail_vds = v(xdut.tail1)
let r10_ota1_degeneration_vds = v(xdut.xota1.sa) - v(xdut.tail1)
let r10_ota1_pair_vds = v(xdut.xota1.da) - v(xdut.xota1.sa)
let r10_ota1_load_vsd = v(vdd) - v(xdut.xota1.ya)
let r10_ota1_input_cascode_vsd = v(xdut.xota1.ya) - v(xdut.xota1.da)
let r10_ota1_copy_vsd = v(vdd) - v(xdut.xota1.pc)
let r10_ota1_pmos_cascode_vsd = v(xdut.xota1.pc) - v(out)
let r10_ota1_nmos_mirror_vds = v(xdut.xota1.nc)
let r10_ota1_nmos_cascode_vds = v(out) - v(xdut.xota1.nc)
let r10_ota2_tail_vds = v(xdut.tail4)
let r10_ota2_pair_vds = v(xdut.xota4.da) - v(xdut.xota4.sa)
let r10_ota2_nmos_mirror_vds = v(xdut.xota4.nc)
let r10_ota2_nmos_cascode_vds = v(out) - v(xdut.xota4.nc)
print r10_out_v r10_iin1_vds r10_iin2_vds r10_ota1_tail_vds r10_ota1_degeneration_vds r10_ota1_pair_vds
print r10_ota1_load_vsd r10_ota1_input_cascode_vsd r10_ota1_copy_vsd r10_ota1_pmos_cascode_vsd
print r10_ota1_nmos_mirror_vds r10_ota1_nmos_cascode_vds r10_ota2_tail_vds r10_ota2_pair_vds
print r10_ota2_nmos_mirror_vds r10_ota2_nmos_cascode_vds
.endc
.end
