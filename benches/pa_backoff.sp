pa_backoff: amplitude 255 at 0 and at 22.5 degrees, drain efficiency of each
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
.include ../build/benches/select_backoff.inc
.param vdd=1.8 vdd_pa=1.8 t_en=1n

Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2

* LO supply capacitor at its level in transmit (latch current through the 20 ohm filter), as after
* a long transmission, so that its 24 ns settling stays out of the windows
.ic v(xdut.xlo_supply.vf)={0.99*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vpa_core i(vsupply_pa)
tran 20p 49.3n
let vout = v(out)
let ppa = -v(vpa_core)*i(vsupply_pa)
wrdata wave.txt vout ppa
.endc
.end
