amp_pm: a line's phase against its own unit count, alone and beside the adjacent line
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
.include amp_pm.inc
.end
