* LO and EN of every bench. The LO is rail to rail on VDD_D through 50 ohm with 60 ps edges, Q lagging
* I by a quarter LO period. EN comes from a flip-flop, so through 2 kohm. t_en is the deck's.

.param flo=867.84e6 tlo={1/flo} tedge=60p

Vlo_i s_lo_i 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_i s_lo_i lo_i 50
Vlo_ib s_lo_ib 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_ib s_lo_ib lo_ib 50
Vlo_q s_lo_q 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_q s_lo_q lo_q 50
Vlo_qb s_lo_qb 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
Rlo_qb s_lo_qb lo_qb 50

Ven s_en 0 pwl(0 0 {t_en} 0 {t_en+tedge} {vdd})
Ren s_en en 2k
