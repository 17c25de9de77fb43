* The circuit-independent part of the AM-PM line bench, so that a command bench can put it behind
* its own netlist. Counts 1, 4, 15, 30, 92 and 236 on line 0, each alone and then beside line 7
* with the same count (tools/make_selects.py ampm), one every 14.6 ns from 26 ns.

.include network.inc
.include dut.inc
.include stimulus.inc
.include ../build/benches/select_ampm.inc
.param vdd=1.8 vdd_pa=1.8 t_en=1n

Vsupply_d s_vdd 0 {vdd}
Rsupply_d s_vdd vdd_core 0.2
Vsupply_pa s_vpa 0 {vdd_pa}
Rsupply_pa s_vpa vpa_core 0.2

* LO supply capacitor at its level in transmit, as after a long transmission
.ic v(xdut.xlo_supply.vf)={0.99*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 20p 177n
let vout = v(out)
wrdata wave.txt vout
.endc
