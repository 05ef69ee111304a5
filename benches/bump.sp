* VGA bump-arm current over one outer-arm current, at balance, schematic only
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
let ota2_bump_ratio = (@m.xdut.xota4.xbump1_lo.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xota4.xbump2_lo.msky130_fd_pr__nfet_01v8_lvt[id]) / @m.xdut.xota4.xpair_p.msky130_fd_pr__nfet_03v3_nvt[id]
let ota1_r1_bump_ratio = (@m.xdut.xota1.xbump1_lo.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xota1.xbump2_lo.msky130_fd_pr__nfet_01v8_lvt[id]) / @m.xdut.xota1.xpair_p.msky130_fd_pr__nfet_03v3_nvt[id]
print ota2_bump_ratio ota1_r1_bump_ratio
alter iin1 dc = 10*iref
op
let ota1_r10_bump_ratio = (@m.xdut.xota1.xbump1_lo.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xota1.xbump2_lo.msky130_fd_pr__nfet_01v8_lvt[id]) / @m.xdut.xota1.xpair_p.msky130_fd_pr__nfet_03v3_nvt[id]
print ota1_r10_bump_ratio
.endc
.end
