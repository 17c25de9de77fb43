core_full: the drawn core alone at full code, every cell on one phase, output power, drain efficiency and VDD_D power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/octant_drv_w1.spice
.include ../build/xschem/octant_drv_w2.spice
.include ../build/xschem/octant_drv_w4.spice
.include ../build/xschem/octant_drv_w8.spice
.include ../build/xschem/octant_drv_w16.spice
.include ../build/xschem/octant_slice.spice
.include ../spice/octant_core.spice
.include network.inc
.param vdd=1.8 vdd_pa=1.8 fc=433.92e6 tedge=60p

* SUPPLIES
Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2
* about the enable network's header in transmit, and the top level's decoupling on its output
Rheader vdd_core vddv 1
Xdecap vddv 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=8 m=8

* DRIVER INPUTS
* Each multiplexer node is driven like a sky130_fd_sc_hd__inv_1 output, whose 0.65 um NMOS and
* 1 um PMOS give about 1.2 and 3.3 kohm at tt, so 2.2 kohm averaged over both edges.
Vmux s_mux 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/fc-tedge} {1/fc})
Rmux0 s_mux mux0 2.2k
Rmux1 s_mux mux1 2.2k
Rmux2 s_mux mux2 2.2k
Rmux3 s_mux mux3 2.2k
Rmux4 s_mux mux4 2.2k
Rmux5 s_mux mux5 2.2k
Rmux6 s_mux mux6 2.2k
Rmux7 s_mux mux7 2.2k
Rmux8 s_mux mux8 2.2k
Rmux9 s_mux mux9 2.2k
Rmux10 s_mux mux10 2.2k
Rmux11 s_mux mux11 2.2k
Rmux12 s_mux mux12 2.2k
Rmux13 s_mux mux13 2.2k
Rmux14 s_mux mux14 2.2k
Rmux15 s_mux mux15 2.2k
Rmux16 s_mux mux16 2.2k
Rmux17 s_mux mux17 2.2k
Rmux18 s_mux mux18 2.2k
Rmux19 s_mux mux19 2.2k
Rmux20 s_mux mux20 2.2k
Rmux21 s_mux mux21 2.2k
Rmux22 s_mux mux22 2.2k

* SLEEP held low by the enable network's gate, a flip-flop's strength as in stimulus.inc
Vsleep s_sleep 0 0
Rsleep s_sleep sleep 2k

* CORE AND LOAD
Xcore
+ mux0 mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 mux11
+ mux12 mux13 mux14 mux15 mux16 mux17 mux18 mux19 mux20 mux21 mux22 sleep
+ rf_top vddv vdd_core vpa_core 0 octant_core
Xnetwork rf_top out octant_network
Rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdd_core vpa_core i(vsupply_d) i(vsupply_pa)
tran 20p 19.5n
let vout = v(out)
let ppa = -v(vpa_core)*i(vsupply_pa)
let pdd = -v(vdd_core)*i(vsupply_d)
wrdata wave.txt vout ppa pdd
.endc
.end
