* The cells of bench psrr
* tiq_bank, extracted by Magic
.subckt tiq_bank IN VREG VSS C1 C2 C3 C4 C5 C6 C7
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
* tiq_regulator
.subckt tiq_regulator VIN VDDL VSS VREF IBIAS EN FB FBIN VREG CLR
.ends
