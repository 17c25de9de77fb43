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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd_core vpa_core
+ xw1.mux xw1.xslice.gn xw1.xslice.gp i(vpa1)
+ @m.xw1.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw1.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xw1.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw1.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xw1.xslice.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xw1.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xw1.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw1.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
+ @m.xw1.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw1.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
+ xw2.mux xw2.xslice.gn xw2.xslice.gp i(vpa2)
+ @m.xw2.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw2.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xw2.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw2.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xw2.xslice.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xw2.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xw2.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw2.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
+ @m.xw2.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw2.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
+ xw4.mux xw4.xslice.gn xw4.xslice.gp i(vpa4)
+ @m.xw4.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw4.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xw4.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw4.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xw4.xslice.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xw4.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xw4.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw4.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
+ @m.xw4.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw4.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
+ xw8.mux xw8.xslice.gn xw8.xslice.gp i(vpa8)
+ @m.xw8.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw8.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xw8.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw8.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xw8.xslice.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xw8.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xw8.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw8.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
+ @m.xw8.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw8.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
+ xw16.mux xw16.xslice.gn xw16.xslice.gp i(vpa16)
+ @m.xw16.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw16.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xw16.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw16.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xw16.xslice.xmpb.msky130_fd_pr__pfet_01v8[id] @m.xw16.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xw16.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw16.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
+ @m.xw16.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id] @m.xw16.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
tran 5p 17.4n
let vdd = v(vdd_core)
let vpa = v(vpa_core)
let mux1 = v(xw1.mux)
let gn1 = v(xw1.xslice.gn)
let gp1 = v(xw1.xslice.gp)
let ipa1 = i(vpa1)
let ips1 = @m.xw1.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
let ins1 = @m.xw1.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
let ipn1 = @m.xw1.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
let inn1 = @m.xw1.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipb1 = @m.xw1.xslice.xmpb.msky130_fd_pr__pfet_01v8[id]
let inb1 = @m.xw1.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
let ipi1 = @m.xw1.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id]
let ini1 = @m.xw1.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
let ipr1 = @m.xw1.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id]
let inr1 = @m.xw1.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
let mux2 = v(xw2.mux)
let gn2 = v(xw2.xslice.gn)
let gp2 = v(xw2.xslice.gp)
let ipa2 = i(vpa2)
let ips2 = @m.xw2.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
let ins2 = @m.xw2.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
let ipn2 = @m.xw2.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
let inn2 = @m.xw2.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipb2 = @m.xw2.xslice.xmpb.msky130_fd_pr__pfet_01v8[id]
let inb2 = @m.xw2.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
let ipi2 = @m.xw2.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id]
let ini2 = @m.xw2.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
let ipr2 = @m.xw2.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id]
let inr2 = @m.xw2.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
let mux4 = v(xw4.mux)
let gn4 = v(xw4.xslice.gn)
let gp4 = v(xw4.xslice.gp)
let ipa4 = i(vpa4)
let ips4 = @m.xw4.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
let ins4 = @m.xw4.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
let ipn4 = @m.xw4.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
let inn4 = @m.xw4.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipb4 = @m.xw4.xslice.xmpb.msky130_fd_pr__pfet_01v8[id]
let inb4 = @m.xw4.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
let ipi4 = @m.xw4.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id]
let ini4 = @m.xw4.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
let ipr4 = @m.xw4.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id]
let inr4 = @m.xw4.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
let mux8 = v(xw8.mux)
let gn8 = v(xw8.xslice.gn)
let gp8 = v(xw8.xslice.gp)
let ipa8 = i(vpa8)
let ips8 = @m.xw8.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
let ins8 = @m.xw8.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
let ipn8 = @m.xw8.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
let inn8 = @m.xw8.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipb8 = @m.xw8.xslice.xmpb.msky130_fd_pr__pfet_01v8[id]
let inb8 = @m.xw8.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
let ipi8 = @m.xw8.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id]
let ini8 = @m.xw8.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
let ipr8 = @m.xw8.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id]
let inr8 = @m.xw8.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
let mux16 = v(xw16.mux)
let gn16 = v(xw16.xslice.gn)
let gp16 = v(xw16.xslice.gp)
let ipa16 = i(vpa16)
let ips16 = @m.xw16.xslice.xmps.msky130_fd_pr__pfet_01v8_hvt[id]
let ins16 = @m.xw16.xslice.xmns.msky130_fd_pr__nfet_01v8[id]
let ipn16 = @m.xw16.xslice.xmpn.msky130_fd_pr__pfet_01v8_hvt[id]
let inn16 = @m.xw16.xslice.xmnn.msky130_fd_pr__nfet_01v8_lvt[id]
let ipb16 = @m.xw16.xslice.xmpb.msky130_fd_pr__pfet_01v8[id]
let inb16 = @m.xw16.xslice.xmnb.msky130_fd_pr__nfet_01v8[id]
let ipi16 = @m.xw16.xslice.xmpi.msky130_fd_pr__pfet_01v8_hvt[id]
let ini16 = @m.xw16.xslice.xmni.msky130_fd_pr__nfet_01v8[id]
let ipr16 = @m.xw16.xslice.xmpr.msky130_fd_pr__pfet_01v8_hvt[id]
let inr16 = @m.xw16.xslice.xmnr.msky130_fd_pr__nfet_01v8[id]
wrdata wave.txt vdd vpa mux1 gn1 gp1 ipa1 ips1 ins1 ipn1 inn1 ipb1 inb1 ipi1 ini1 ipr1 inr1 mux2 gn2 gp2 ipa2
+ ips2 ins2 ipn2 inn2 ipb2 inb2 ipi2 ini2 ipr2 inr2 mux4 gn4 gp4 ipa4 ips4 ins4 ipn4 inn4 ipb4 inb4 ipi4 ini4
+ ipr4 inr4 mux8 gn8 gp8 ipa8 ips8 ins8 ipn8 inn8 ipb8 inb8 ipi8 ini8 ipr8 inr8 mux16 gn16 gp16 ipa16 ips16
+ ins16 ipn16 inn16 ipb16 inb16 ipi16 ini16 ipr16 inr16
rusage elapsed
.endc
.end
