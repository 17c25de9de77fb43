drive_skew: multiplexer, driver and slices of every weight from one phase line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/octant_mux8.spice
.include ../build/xschem/octant_drv_w1.spice
.include ../build/xschem/octant_drv_w2.spice
.include ../build/xschem/octant_drv_w4.spice
.include ../build/xschem/octant_drv_w8.spice
.include ../build/xschem/octant_drv_w16.spice
.include ../build/xschem/octant_slice.spice
.include ../spice/octant_cell.spice
.include network.inc
.param vdd=1.8 vdd_pa=1.8 fc=433.92e6 tedge=60p

* SUPPLIES
Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2
* about the enable network's header in transmit
Rheader vdd_core vddv 1
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2
Vpa1 vpa_core vpa1 0
Vpa2 vpa_core vpa2 0
Vpa4 vpa_core vpa4 0
Vpa8 vpa_core vpa8 0
Vpa16 vpa_core vpa16 0
Vpaheld vpa_core vpaheld 0

* PHASE LINE
* The divider latch's output stacks (12 um PMOS under a 16 um clock device, 4 um NMOS over
* 6 um) act about like this inverter.
Vlo s_lo 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/fc-tedge} {1/fc})
Rlo s_lo lo 50
XMPL ph0 lo vdd_core vdd_core sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.041 nrs=0.041 sa=0 sb=0 sd=0 mult=1 m=1
XMNL ph0 lo 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 sa=0 sb=0 sd=0 mult=1 m=1
* the other 18 cells' taps on line 0, each loaded by its two gates' diffusion
XMPT ph0_taps ph0 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=18 m=18
XMNT ph0_taps ph0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483 nrs=0.483 sa=0 sb=0 sd=0 mult=18 m=18
Ctaps ph0_taps 0 36f
* line wiring past 23 multiplexers, as in the array
Cline ph0 0 60f
* the other lines rest low
Vrest rest 0 0

* CELLS
* every cell selects line 0, its top plates into its share of the 27.5 ohm load
Vsel on 0 {vdd}
Xw1 ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top1 vddv vdd_core vpa1 0 octant_cell_w1
Xw2 ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top2 vddv vdd_core vpa2 0 octant_cell_w2
Xw4 ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top4 vddv vdd_core vpa4 0 octant_cell_w4
Xw8 ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top8 vddv vdd_core vpa8 0 octant_cell_w8
Xw16 ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top16 vddv vdd_core vpa16 0 octant_cell_w16
Rtop1 top1 0 7425
Rtop2 top2 0 3713
Rtop4 top4 0 1856
Rtop8 top8 0 928
Rtop16 top16 0 464

* FEW UNITS AGAINST A HELD TOP PLATE
* A 4-unit cell switches into a top plate that the 266 units left off hold through their NMOS
* switches, with the output network behind it, as in the groups-only code. Its bottom plate edge
* is compared with the 16-unit cell's into its resistor.
Xwheld ph0 rest rest rest rest rest rest rest on 0 0 0 0 0 0 0 0 on on on on on on on
+ 0 0 top_held vddv vdd_core vpaheld 0 octant_cell_w4
Xheld rest top_held vdd_core vpa_core 0 octant_slice units=266
Xnetwork top_held out_held octant_network
Rload out_held 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd_core vpa_core xw16.xslice.bot xwheld.xslice.bot
foreach case 1 2 4 8 16 held
  save xw{$case}.mux xw{$case}.xslice.gn xw{$case}.xslice.gp i(vpa$case)
  save @m.xw{$case}.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw{$case}.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
  save @m.xw{$case}.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw{$case}.xslice.xmnn.msky130_fd_pr__nfet_01v8[id]
  save @m.xw{$case}.xslice.xmpb.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw{$case}.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
end
tran 5p 17.4n
let vdd = v(vdd_core)
let vpa = v(vpa_core)
let bot16 = v(xw16.xslice.bot)
let botheld = v(xwheld.xslice.bot)
foreach case 1 2 4 8 16 held
  let mux$case = v(xw{$case}.mux)
  let gn$case = v(xw{$case}.xslice.gn)
  let gp$case = v(xw{$case}.xslice.gp)
  let ipa$case = i(vpa$case)
  let ips$case = @m.xw{$case}.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
  let ins$case = @m.xw{$case}.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
  let ipn$case = @m.xw{$case}.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
  let inn$case = @m.xw{$case}.xslice.xmnn.msky130_fd_pr__nfet_01v8[id]
  let ipb$case = @m.xw{$case}.xslice.xmpb.msky130_fd_pr__pfet_01v8_hvt[id]
  let inb$case = @m.xw{$case}.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
end
wrdata wave.txt vdd vpa bot16 botheld
+ mux1 gn1 gp1 ipa1 ips1 ins1 ipn1 inn1 ipb1 inb1
+ mux2 gn2 gp2 ipa2 ips2 ins2 ipn2 inn2 ipb2 inb2
+ mux4 gn4 gp4 ipa4 ips4 ins4 ipn4 inn4 ipb4 inb4
+ mux8 gn8 gp8 ipa8 ips8 ins8 ipn8 inn8 ipb8 inb8
+ mux16 gn16 gp16 ipa16 ips16 ins16 ipn16 inn16 ipb16 inb16
+ muxheld gnheld gpheld ipaheld ipsheld insheld ipnheld innheld ipbheld inbheld
.endc
.end
