* VGA stack headroom: node voltages of OTA1 cell 1 and OTA2 at I1/I2 = 0.5 and 10
.param i2=0.35u
.csparam iref={i2/4}

vdd vdd 0 {vdd}
vref vref 0 0.55
vinp inp 0 0.55
vinn inn 0 0.55
iin1 vdd iin1 {0.5*i2/4}
iin2 vdd iin2 {i2/4}
cload out 0 5p
xdut vdd 0 inp inn vref out iin1 iin2 vga

* KLU solves the extracted block about twice as fast as the default solver
.option klu

.control
foreach ratio 0p5 10
  strcmp low $ratio 0p5
  if $low = 0
    alter iin1 dc = 0.5*iref
  else
    alter iin1 dc = 10*iref
  end
  op

  * each device, named by ratio
  let value = v(out)
  echo r{$ratio}_out_v = $&value
  let value = v(iin1)
  echo r{$ratio}_iin1_vds = $&value
  let value = v(iin2)
  echo r{$ratio}_iin2_vds = $&value
  let value = v(xdut.tail1)
  echo r{$ratio}_ota1_tail_vds = $&value
  let value = v(xdut.xota1.sa) - v(xdut.tail1)
  echo r{$ratio}_ota1_degeneration_vds = $&value
  let value = v(xdut.xota1.da) - v(xdut.xota1.sa)
  echo r{$ratio}_ota1_pair_vds = $&value
  let value = v(vdd) - v(xdut.xota1.ya)
  echo r{$ratio}_ota1_load_vsd = $&value
  let value = v(xdut.xota1.ya) - v(xdut.xota1.da)
  echo r{$ratio}_ota1_input_cascode_vsd = $&value
  let value = v(vdd) - v(xdut.xota1.pc)
  echo r{$ratio}_ota1_copy_vsd = $&value
  let value = v(xdut.xota1.pc) - v(out)
  echo r{$ratio}_ota1_pmos_cascode_vsd = $&value
  let value = v(xdut.xota1.nc)
  echo r{$ratio}_ota1_nmos_mirror_vds = $&value
  let value = v(out) - v(xdut.xota1.nc)
  echo r{$ratio}_ota1_nmos_cascode_vds = $&value
  let value = v(xdut.tail4)
  echo r{$ratio}_ota2_tail_vds = $&value
  let value = v(xdut.xota4.da) - v(xdut.xota4.sa)
  echo r{$ratio}_ota2_pair_vds = $&value
  let value = v(xdut.xota4.nc)
  echo r{$ratio}_ota2_nmos_mirror_vds = $&value
  let value = v(out) - v(xdut.xota4.nc)
  echo r{$ratio}_ota2_nmos_cascode_vds = $&value
end
.endc
.end
