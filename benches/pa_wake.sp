pa_wake: EN at four offsets across an LO period, time to an envelope within 1 dB of its final value
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/octant_latch.spice
.include ../build/xschem/octant_mux8.spice
.include ../build/xschem/octant_drv_w1.spice
.include ../build/xschem/octant_drv_w2.spice
.include ../build/xschem/octant_drv_w4.spice
.include ../build/xschem/octant_drv_w8.spice
.include ../build/xschem/octant_drv_w16.spice
.include ../build/xschem/octant_slice.spice
.include ../build/xschem/octant_enable.spice
.include ../build/xschem/octant_lo_supply.spice
.include ../spice/octant_divider.spice
.include ../spice/octant_cell.spice
.include ../spice/octant_array.spice
.include ../spice/octant_top.spice
.include network.inc
.include dut.inc
.include stimulus.inc
.include ../build/benches/select_full.inc
.param vdd=1.8 vdd_pa=1.8 t_en=1n

Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out xdut.ph0 xdut.ph1 xdut.ph2 xdut.ph3
alterparam t_en=3.000000e-09
reset
tran 20p 35n
let vout = v(out)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
wrdata wake0.txt vout ph0 ph1 ph2 ph3
destroy all
alterparam t_en=3.288072e-09
reset
tran 20p 35n
let vout = v(out)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
wrdata wake1.txt vout ph0 ph1 ph2 ph3
destroy all
alterparam t_en=3.576143e-09
reset
tran 20p 35n
let vout = v(out)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
wrdata wake2.txt vout ph0 ph1 ph2 ph3
destroy all
alterparam t_en=3.864215e-09
reset
tran 20p 35n
let vout = v(out)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
wrdata wake3.txt vout ph0 ph1 ph2 ph3
destroy all
.endc
.end
