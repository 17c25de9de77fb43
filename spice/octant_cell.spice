* octant_cell_wN: multiplexer, driver and N slices for each weight N

* GATE WIRE ESTIMATE
* The kit has no wire model for schematic nets, so GPI, the one gate net that crosses the
* array, is a plain pi of C and R from this floorplan. Each slice makes its own GN and gp
* beside its switch. Units sit on an 8 um pitch in common centroid, 17 x 17 inside a ring
* of dummies (19 x 19, 152 um a side), with the drivers along one edge, so a cell's
* centroid is about 80 um from its driver. GPI runs in metal 2, 0.28 um wide: 0.45 ohm/um
* (0.125 ohm/sq) and 0.08 fF/um to substrate (sky130_fd_sc_hd nom tech LEF), doubled to
* 0.16 fF/um for neighbours at minimum space. Wire per cell, trunk to the centre plus
* branches to its units: 80, 96, 128, 176 and 330 um for 1, 2, 4, 8 and 16 units. Half the
* C sits at the driver and half with the slices, behind the R of the run to the farthest unit.

.subckt octant_cell_w1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux SLEEP gpi VDDV VSS octant_drv_w1
* the N slices switch together, so one instance of units = N stands for them
Xslice gpi_far TOP VDD_D VPA VSS octant_slice units=1
* GPI wiring, 80 um
Cgpi gpi VSS 6.4f
Rgpi gpi gpi_far 36
Cgpi_far gpi_far VSS 6.4f
.ends

.subckt octant_cell_w2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux SLEEP gpi VDDV VSS octant_drv_w2
* the N slices switch together, so one instance of units = N stands for them
Xslice gpi_far TOP VDD_D VPA VSS octant_slice units=2
* GPI wiring, 96 um
Cgpi gpi VSS 7.68f
Rgpi gpi gpi_far 39.6
Cgpi_far gpi_far VSS 7.68f
.ends

.subckt octant_cell_w4 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux SLEEP gpi VDDV VSS octant_drv_w4
* the N slices switch together, so one instance of units = N stands for them
Xslice gpi_far TOP VDD_D VPA VSS octant_slice units=4
* GPI wiring, 128 um
Cgpi gpi VSS 10.2f
Rgpi gpi gpi_far 41.4
Cgpi_far gpi_far VSS 10.2f
.ends

.subckt octant_cell_w8 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux SLEEP gpi VDDV VSS octant_drv_w8
* the N slices switch together, so one instance of units = N stands for them
Xslice gpi_far TOP VDD_D VPA VSS octant_slice units=8
* GPI wiring, 176 um
Cgpi gpi VSS 14.1f
Rgpi gpi gpi_far 45
Cgpi_far gpi_far VSS 14.1f
.ends

.subckt octant_cell_w16 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux SLEEP gpi VDDV VSS octant_drv_w16
* the N slices switch together, so one instance of units = N stands for them
Xslice gpi_far TOP VDD_D VPA VSS octant_slice units=16
* GPI wiring, 330 um
Cgpi gpi VSS 26.4f
Rgpi gpi gpi_far 63.9
Cgpi_far gpi_far VSS 26.4f
.ends
