divider_start: enable network and divider alone, started from each stuck latch, from sleep and through EN glitches
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/octant_latch.spice
.include ../build/xschem/octant_enable.spice
.include ../build/xschem/octant_lo_supply.spice
.include ../spice/octant_divider.spice
.include stimulus.inc
.param vdd=1.8 vdd_pa=1.8 t_en=3n
.csparam vdd_control={vdd}

* INITIAL STATE
* Line levels l0 to l7 and the release flops. The lines start from the parked state, which is
* also the running state just before LO_I rises at 0, with one latch overridden in the stuck cases.
* Every release flop is set in the stuck cases, so both pairs run from the start.
.param l0=0 l1=0 l2=1 l3=1 l4=1 l5=1 l6=0 l7=0 rel_i=0 rel_q=0
.ic v(ph0)={l0*vdd} v(ph1)={l1*vdd} v(ph2)={l2*vdd} v(ph3)={l3*vdd} v(ph4)={l4*vdd} v(ph5)={l5*vdd} v(ph6)={l6*vdd} v(ph7)={l7*vdd}
+ v(xenable.s1_a)={(1-rel_i)*vdd} v(xenable.s1_b)={rel_i*vdd}
+ v(xenable.s2_a)={(1-rel_i)*vdd} v(xenable.s2_b)={rel_i*vdd}
+ v(xenable.s3_a)={(1-rel_i)*vdd} v(xenable.s3_b)={rel_i*vdd}
+ v(xenable.s4_a)={rel_i*vdd} v(park_i)={(1-rel_i)*vdd}
+ v(xenable.q1_a)={rel_q*vdd} v(park_q)={(1-rel_q)*vdd}

Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2

Xenable en lo_i lo_ib lo_qb qmtap park_i parkb_i park_q parkb_q sleep vddv vdd_core 0 octant_enable
Xlo_supply vdd_core sleep vddlo 0 octant_lo_supply
Xdivider lo_i lo_ib lo_q lo_qb park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 qmtap vddlo vddv 0
+ octant_divider

* LINE LOADS
* The 23 multiplexers' taps on each line as one device of mult 23, each tap output at one
* transmission gate (2 fF), and the estimated line wiring
XMPL0 tap0 ph0 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL0 tap0 ph0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap0 tap0 0 46f
Cline0 ph0 0 60f

XMPL1 tap1 ph1 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL1 tap1 ph1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap1 tap1 0 46f
Cline1 ph1 0 60f

XMPL2 tap2 ph2 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL2 tap2 ph2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap2 tap2 0 46f
Cline2 ph2 0 60f

XMPL3 tap3 ph3 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL3 tap3 ph3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap3 tap3 0 46f
Cline3 ph3 0 60f

XMPL4 tap4 ph4 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL4 tap4 ph4 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap4 tap4 0 46f
Cline4 ph4 0 60f

XMPL5 tap5 ph5 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL5 tap5 ph5 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap5 tap5 0 46f
Cline5 ph5 0 60f

XMPL6 tap6 ph6 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL6 tap6 ph6 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap6 tap6 0 46f
Cline6 ph6 0 60f

XMPL7 tap7 ph7 vddv vddv sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=23 m=23
XMNL7 tap7 ph7 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=23 m=23
Ctap7 tap7 0 46f
Cline7 ph7 0 60f

* the 23 drivers' sleep inputs
Csleep sleep 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* im, both outputs high
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=1
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck0.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* im, both outputs low
alterparam l0=0
alterparam l1=0
alterparam l2=0
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck1.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* is, both outputs high
alterparam l0=1
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck2.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* is, both outputs low
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=0
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck3.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* qm, both outputs high
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=1
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck4.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* qm, both outputs low
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=0
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck5.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* qs, both outputs high
alterparam l0=0
alterparam l1=1
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck6.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* qs, both outputs low
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=0
alterparam l6=0
alterparam l7=0
alterparam rel_i=1
alterparam rel_q=1
reset
alter @ven[pwl] = [ 0 $&vdd_control 1 $&vdd_control ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata stuck7.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* from sleep, EN at 3.000 ns
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.000000e-09
reset
tran 10p 22n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata wake0.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* from sleep, EN at 3.288 ns
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.288072e-09
reset
tran 10p 22n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata wake1.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* from sleep, EN at 3.576 ns
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.576143e-09
reset
tran 10p 22n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata wake2.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* from sleep, EN at 3.864 ns
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.864215e-09
reset
tran 10p 22n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata wake3.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

* EN glitches of 0.8 LO period (0.92 ns at half swing). The low glitch starts 70 ps before the LO_I
* fall that releases the I pair, so the park lands around the I and Q releases. The high pulse
* starts from sleep.
alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.000000e-09
reset
alter @ven[pwl] = [ 0 0 3e-09 0 3.06e-09 $&vdd_control 7.45e-09 $&vdd_control 7.51e-09 0 8.37e-09 0 8.43e-09 $&vdd_control ]
tran 10p 24n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata glitch_release.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

alterparam l0=0
alterparam l1=0
alterparam l2=1
alterparam l3=1
alterparam l4=1
alterparam l5=1
alterparam l6=0
alterparam l7=0
alterparam rel_i=0
alterparam rel_q=0
alterparam t_en=3.000000e-09
reset
alter @ven[pwl] = [ 0 0 3e-09 0 3.06e-09 $&vdd_control 3.98e-09 $&vdd_control 4.04e-09 0 ]
tran 10p 12n
let lo_i = v(lo_i)
let lo_q = v(lo_q)
let park_i = v(park_i)
let parkb_i = v(parkb_i)
let park_q = v(park_q)
let parkb_q = v(parkb_q)
let ph0 = v(ph0)
let ph1 = v(ph1)
let ph2 = v(ph2)
let ph3 = v(ph3)
let ph4 = v(ph4)
let ph5 = v(ph5)
let ph6 = v(ph6)
let ph7 = v(ph7)
wrdata glitch_park.txt lo_i lo_q park_i parkb_i park_q parkb_q ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
destroy all

.endc
.end
