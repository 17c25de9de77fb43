lo_path: divider, taps, one multiplexer and driver with 20 mV at 21.696 MHz on VDD_D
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
.include stimulus.inc
.param vdd=1.8 vdd_pa=1.8 t_en=1n

* SUPPLIES
* The ripple starts once the pairs run, so the start from park is judged at VDD_D itself.
Vsupply_d s_vdd 0 sin({vdd} 20m 21.696e6 10n)
Rsupply_d s_vdd vdd_core 0.2
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2

* ENABLE, LO SUPPLY AND DIVIDER
Xenable en lo_i lo_ib lo_qb qmtap park_i parkb_i park_q parkb_q sleep vddv vdd_core 0 octant_enable
Xlo_supply vdd_core sleep vddlo 0 octant_lo_supply
Xdivider lo_i lo_ib lo_q lo_qb park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 qmtap vddlo vddv 0 octant_divider
* virtual rail decoupling of octant_top
Xdecap vddv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=8 m=8

* MEASURED CELL
* Gate 2 passes the tap of line 2, the I master's QB, so mux0 follows line 6 and moves on LO_I rising.
Vsel on 0 {vdd}
Xmux0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 0 on 0 0 0 0 0 on on 0 on on on on on 0 mux0 vddv 0 octant_mux8
Xdriver mux0 sleep gpi vddv 0 octant_drv_w16
* GPI wiring of a 16-unit cell, as in octant_cell_w16
Cgpi gpi 0 26.4f
Rgpi gpi gpi_far 63.9
Cgpi_far gpi_far 0 26.4f
Xslice gpi_far top vdd_core vpa_core 0 octant_slice units=16
* the cell's share of the array load, 16 of 270 units into 27.5 ohm
Rtop top 0 464

* the other 22 multiplexers load the lines as in the array, each passing line 0 into its own node
Xmux1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux1 vddv 0 octant_mux8
Cmux1 mux1 0 5f
Xmux2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux2 vddv 0 octant_mux8
Cmux2 mux2 0 5f
Xmux3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux3 vddv 0 octant_mux8
Cmux3 mux3 0 5f
Xmux4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux4 vddv 0 octant_mux8
Cmux4 mux4 0 5f
Xmux5 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux5 vddv 0 octant_mux8
Cmux5 mux5 0 5f
Xmux6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux6 vddv 0 octant_mux8
Cmux6 mux6 0 5f
Xmux7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux7 vddv 0 octant_mux8
Cmux7 mux7 0 5f
Xmux8 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux8 vddv 0 octant_mux8
Cmux8 mux8 0 5f
Xmux9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux9 vddv 0 octant_mux8
Cmux9 mux9 0 5f
Xmux10 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux10 vddv 0 octant_mux8
Cmux10 mux10 0 5f
Xmux11 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux11 vddv 0 octant_mux8
Cmux11 mux11 0 5f
Xmux12 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux12 vddv 0 octant_mux8
Cmux12 mux12 0 5f
Xmux13 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux13 vddv 0 octant_mux8
Cmux13 mux13 0 5f
Xmux14 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux14 vddv 0 octant_mux8
Cmux14 mux14 0 5f
Xmux15 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux15 vddv 0 octant_mux8
Cmux15 mux15 0 5f
Xmux16 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux16 vddv 0 octant_mux8
Cmux16 mux16 0 5f
Xmux17 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux17 vddv 0 octant_mux8
Cmux17 mux17 0 5f
Xmux18 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux18 vddv 0 octant_mux8
Cmux18 mux18 0 5f
Xmux19 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux19 vddv 0 octant_mux8
Cmux19 mux19 0 5f
Xmux20 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux20 vddv 0 octant_mux8
Cmux20 mux20 0 5f
Xmux21 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux21 vddv 0 octant_mux8
Cmux21 mux21 0 5f
Xmux22 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 on 0 0 0 0 0 0 0 0 on on on on on on on 0 mux22 vddv 0 octant_mux8
Cmux22 mux22 0 5f
* estimated line wiring
Cline0 ph0 0 60f
Cline1 ph1 0 60f
Cline2 ph2 0 60f
Cline3 ph3 0 60f
Cline4 ph4 0 60f
Cline5 ph5 0 60f
Cline6 ph6 0 60f
Cline7 ph7 0 60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save lo_i lo_ib lo_q lo_qb ph0 ph1 ph2 ph6 ph7 mux0 gpi_far xslice.gn vdd_core vddlo xlo_supply.vf
tran 20p 126n
let mux = v(mux0)
let gpi = v(gpi_far)
let gn = v(xslice.gn)
let vdd = v(vdd_core)
let vfilter = v(xlo_supply.vf)
wrdata lo_path.txt lo_i lo_ib lo_q lo_qb ph0 ph1 ph2 ph6 ph7 mux gpi gn vdd vfilter vddlo
.endc
.end
