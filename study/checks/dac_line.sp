* Line of the DAC devices and of MP1 at fs, 85 C, at three trim codes
* Run from the project's root after make: ngspice -b study/checks/dac_line.sp
* It prints, for codes 20, 33 (the code that the dc bench holds at fs) and 56, the line of OUT0 from 1.1 V
* to 1.3 V, the line of one base device, one unit of the MSB leg and one MP1 unit of the core, and the
* source-drain voltage of the DAC at 1.1 V. The MSB leg is off at code 20, so its figure there is leakage.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.include build/netlist/fukrel_iref.spice
Vdd vdd 0 1.2
Vcode code 0 33
Btrim5 t5 0 v=v(vdd)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Btrim4 t4 0 v=v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Btrim3 t3 0 v=v(vdd)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Btrim2 t2 0 v=v(vdd)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Btrim1 t1 0 v=v(vdd)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Btrim0 t0 0 v=v(vdd)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
xdut vdd 0 t5 t4 t3 t2 t1 t0 o0 o1 o2 o3 fukrel_iref
Vo0 o0 0 0.6
Vo1 o1 0 0.6
Vo2 o2 0 0.6
Vo3 o3 0 0.6
.nodeset v(xdut.pg)=0.6 v(xdut.ng)=0.5

.control
set num_threads=1
option temp=85
option noopiter
save all @m.xdut.xmd_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmd5_0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xcore.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[id]
foreach code 20 33 56
  alter vcode dc=$code
  dc vdd 1.1 1.3 0.1
  let out0 = -i(vo0)
  let base = @m.xdut.xmd_0.msky130_fd_pr__pfet_01v8_lvt[id]
  let unit = @m.xdut.xmd5_0.msky130_fd_pr__pfet_01v8_lvt[id]
  let mp1 = @m.xdut.xcore.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[id]
  let line_out0 = (out0[2] - out0[0])/out0[1]/0.2*100
  let line_base = (base[2] - base[0])/base[1]/0.2*100
  let line_unit = (unit[2] - unit[0])/unit[1]/0.2*100
  let line_mp1 = (mp1[2] - mp1[0])/mp1[1]/0.2*100
  let vsd_dac = 1.1 - v(xdut.ds)[0]
  let out0_ua = out0[1]*1e6
  echo "code $code: OUT0 $&out0_ua uA, line of OUT0 $&line_out0, base $&line_base, MSB unit $&line_unit, MP1 $&line_mp1 %/V; DAC source-drain $&vsd_dac V at 1.1 V"
end
.endc
.end
