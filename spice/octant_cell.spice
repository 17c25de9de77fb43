* octant_cell_wN: multiplexer, driver and N slices for each weight N

.subckt octant_cell_w1 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF EN_CELL SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux EN_CELL SLEEP gn gpi VDDV VDD_D VSS octant_drv_w1
* the N slices switch together, so one instance of units = N stands for them
Xslice gn gpi TOP VPA VSS octant_slice units=1
* estimated gate wiring
Cgn gn VSS {5f + 1*1.5f}
Cgpi gpi VSS {5f + 1*1f}
.ends

.subckt octant_cell_w2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF EN_CELL SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux EN_CELL SLEEP gn gpi VDDV VDD_D VSS octant_drv_w2
* the N slices switch together, so one instance of units = N stands for them
Xslice gn gpi TOP VPA VSS octant_slice units=2
* estimated gate wiring
Cgn gn VSS {5f + 2*1.5f}
Cgpi gpi VSS {5f + 2*1f}
.ends

.subckt octant_cell_w4 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF EN_CELL SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux EN_CELL SLEEP gn gpi VDDV VDD_D VSS octant_drv_w4
* the N slices switch together, so one instance of units = N stands for them
Xslice gn gpi TOP VPA VSS octant_slice units=4
* estimated gate wiring
Cgn gn VSS {5f + 4*1.5f}
Cgpi gpi VSS {5f + 4*1f}
.ends

.subckt octant_cell_w8 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF EN_CELL SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux EN_CELL SLEEP gn gpi VDDV VDD_D VSS octant_drv_w8
* the N slices switch together, so one instance of units = N stands for them
Xslice gn gpi TOP VPA VSS octant_slice units=8
* estimated gate wiring
Cgn gn VSS {5f + 8*1.5f}
Cgpi gpi VSS {5f + 8*1f}
.ends

.subckt octant_cell_w16 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF EN_CELL SLEEP TOP VDDV VDD_D VPA VSS
Xmux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ S0 S1 S2 S3 S4 S5 S6 S7
+ SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7
+ OFF mux VDDV VSS octant_mux8
Xdrv mux EN_CELL SLEEP gn gpi VDDV VDD_D VSS octant_drv_w16
* the N slices switch together, so one instance of units = N stands for them
Xslice gn gpi TOP VPA VSS octant_slice units=16
* estimated gate wiring
Cgn gn VSS {5f + 16*1.5f}
Cgpi gpi VSS {5f + 16*1f}
.ends
