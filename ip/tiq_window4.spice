* Written by ip/tiq_window4.py (python3 ip/tiq_window4.py).

* OUTPUT HOLD
* CLRQ clears every shifter while the regulator's CLR is high, and also while TRIMMED and TEST
* are both low, so an untrimmed or half-loaded bank never reaches the buck loop.
.subckt tiq_hold4 CLR TRIMMED TEST VDDL VSS CLRQ
xn1 hold TRIMMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn2 hold TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp1 h1 TRIMMED VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS
xp2 hold TEST h1 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS
xn3 clrn CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn4 clrn hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 h2 CLR VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS
xp4 clrn hold h2 VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS
xn5 CLRQ clrn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives fifteen shifters' CLR
xp5 CLRQ clrn VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS
.ends tiq_hold4

* CORE
* FB and FBIN stay apart here so that the loop bench can break the loop between them.
.subckt tiq_core4 VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5
+ TR1_6 TR1_7 TR1_8 TR1_9 TR1_10 TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR2_7 TR2_8 TR2_9 TR2_10
+ TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR3_7 TR3_8 TR3_9 TR3_10 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR4_7 TR4_8 TR4_9 TR4_10 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR5_7 TR5_8 TR5_9
+ TR5_10 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR6_7 TR6_8 TR6_9 TR6_10 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 TR7_7 TR7_8 TR7_9 TR7_10 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 TR8_7 TR8_8
+ TR8_9 TR8_10 TR9_0 TR9_1 TR9_2 TR9_3 TR9_4 TR9_5 TR9_6 TR9_7 TR9_8 TR9_9 TR9_10 TR10_0 TR10_1
+ TR10_2 TR10_3 TR10_4 TR10_5 TR10_6 TR10_7 TR10_8 TR10_9 TR10_10 TR11_0 TR11_1 TR11_2 TR11_3 TR11_4
+ TR11_5 TR11_6 TR11_7 TR11_8 TR11_9 TR11_10 TR12_0 TR12_1 TR12_2 TR12_3 TR12_4 TR12_5 TR12_6 TR12_7
+ TR12_8 TR12_9 TR12_10 TR13_0 TR13_1 TR13_2 TR13_3 TR13_4 TR13_5 TR13_6 TR13_7 TR13_8 TR13_9
+ TR13_10 TR14_0 TR14_1 TR14_2 TR14_3 TR14_4 TR14_5 TR14_6 TR14_7 TR14_8 TR14_9 TR14_10 TR15_0
+ TR15_1 TR15_2 TR15_3 TR15_4 TR15_5 TR15_6 TR15_7 TR15_8 TR15_9 TR15_10 TRIMMED Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 FB FBIN
xreg VIN VDDL VSS VREF IBIAS EN FB FBIN VREG CLR tiq_regulator
xmux SENSE PAD TEST VIN VDDL VSS IN tiq_test_mux
xbank IN VREG VSS TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR1_7 TR1_8 TR1_9 TR1_10 TR2_0 TR2_1
+ TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR2_7 TR2_8 TR2_9 TR2_10 TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6
+ TR3_7 TR3_8 TR3_9 TR3_10 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5 TR4_6 TR4_7 TR4_8 TR4_9 TR4_10 TR5_0
+ TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR5_7 TR5_8 TR5_9 TR5_10 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5
+ TR6_6 TR6_7 TR6_8 TR6_9 TR6_10 TR7_0 TR7_1 TR7_2 TR7_3 TR7_4 TR7_5 TR7_6 TR7_7 TR7_8 TR7_9 TR7_10
+ TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 TR8_7 TR8_8 TR8_9 TR8_10 TR9_0 TR9_1 TR9_2 TR9_3 TR9_4
+ TR9_5 TR9_6 TR9_7 TR9_8 TR9_9 TR9_10 TR10_0 TR10_1 TR10_2 TR10_3 TR10_4 TR10_5 TR10_6 TR10_7
+ TR10_8 TR10_9 TR10_10 TR11_0 TR11_1 TR11_2 TR11_3 TR11_4 TR11_5 TR11_6 TR11_7 TR11_8 TR11_9
+ TR11_10 TR12_0 TR12_1 TR12_2 TR12_3 TR12_4 TR12_5 TR12_6 TR12_7 TR12_8 TR12_9 TR12_10 TR13_0
+ TR13_1 TR13_2 TR13_3 TR13_4 TR13_5 TR13_6 TR13_7 TR13_8 TR13_9 TR13_10 TR14_0 TR14_1 TR14_2 TR14_3
+ TR14_4 TR14_5 TR14_6 TR14_7 TR14_8 TR14_9 TR14_10 TR15_0 TR15_1 TR15_2 TR15_3 TR15_4 TR15_5 TR15_6
+ TR15_7 TR15_8 TR15_9 TR15_10 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 tiq_bank4
xhold CLR TRIMMED TEST VDDL VSS CLRQ tiq_hold4
xsh1 C1 CLRQ VDDL VSS Q1 tiq_shifter
xsh2 C2 CLRQ VDDL VSS Q2 tiq_shifter
xsh3 C3 CLRQ VDDL VSS Q3 tiq_shifter
xsh4 C4 CLRQ VDDL VSS Q4 tiq_shifter
xsh5 C5 CLRQ VDDL VSS Q5 tiq_shifter
xsh6 C6 CLRQ VDDL VSS Q6 tiq_shifter
xsh7 C7 CLRQ VDDL VSS Q7 tiq_shifter
xsh8 C8 CLRQ VDDL VSS Q8 tiq_shifter
xsh9 C9 CLRQ VDDL VSS Q9 tiq_shifter
xsh10 C10 CLRQ VDDL VSS Q10 tiq_shifter
xsh11 C11 CLRQ VDDL VSS Q11 tiq_shifter
xsh12 C12 CLRQ VDDL VSS Q12 tiq_shifter
xsh13 C13 CLRQ VDDL VSS Q13 tiq_shifter
xsh14 C14 CLRQ VDDL VSS Q14 tiq_shifter
xsh15 C15 CLRQ VDDL VSS Q15 tiq_shifter

* ESTIMATED WIRE LOADS
cw_in IN VSS 40f $ mux to the bank's IN pin, twice the 3-bit bank's length, estimated
cw_vreg VREG VSS 80f $ regulator to the bank's VREG pin, estimated
cw_clrq CLRQ VSS 20f $ along fifteen shifters, estimated
cw_c1 C1 VSS 5f $ bank edge to shifter input, estimated
cw_c2 C2 VSS 5f $ bank edge to shifter input, estimated
cw_c3 C3 VSS 5f $ bank edge to shifter input, estimated
cw_c4 C4 VSS 5f $ bank edge to shifter input, estimated
cw_c5 C5 VSS 5f $ bank edge to shifter input, estimated
cw_c6 C6 VSS 5f $ bank edge to shifter input, estimated
cw_c7 C7 VSS 5f $ bank edge to shifter input, estimated
cw_c8 C8 VSS 5f $ bank edge to shifter input, estimated
cw_c9 C9 VSS 5f $ bank edge to shifter input, estimated
cw_c10 C10 VSS 5f $ bank edge to shifter input, estimated
cw_c11 C11 VSS 5f $ bank edge to shifter input, estimated
cw_c12 C12 VSS 5f $ bank edge to shifter input, estimated
cw_c13 C13 VSS 5f $ bank edge to shifter input, estimated
cw_c14 C14 VSS 5f $ bank edge to shifter input, estimated
cw_c15 C15 VSS 5f $ bank edge to shifter input, estimated
.ends tiq_core4

* TOP
.subckt tiq_window4 VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5
+ TR1_6 TR1_7 TR1_8 TR1_9 TR1_10 TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR2_7 TR2_8 TR2_9 TR2_10
+ TR3_0 TR3_1 TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR3_7 TR3_8 TR3_9 TR3_10 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4
+ TR4_5 TR4_6 TR4_7 TR4_8 TR4_9 TR4_10 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR5_7 TR5_8 TR5_9
+ TR5_10 TR6_0 TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR6_7 TR6_8 TR6_9 TR6_10 TR7_0 TR7_1 TR7_2 TR7_3
+ TR7_4 TR7_5 TR7_6 TR7_7 TR7_8 TR7_9 TR7_10 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 TR8_7 TR8_8
+ TR8_9 TR8_10 TR9_0 TR9_1 TR9_2 TR9_3 TR9_4 TR9_5 TR9_6 TR9_7 TR9_8 TR9_9 TR9_10 TR10_0 TR10_1
+ TR10_2 TR10_3 TR10_4 TR10_5 TR10_6 TR10_7 TR10_8 TR10_9 TR10_10 TR11_0 TR11_1 TR11_2 TR11_3 TR11_4
+ TR11_5 TR11_6 TR11_7 TR11_8 TR11_9 TR11_10 TR12_0 TR12_1 TR12_2 TR12_3 TR12_4 TR12_5 TR12_6 TR12_7
+ TR12_8 TR12_9 TR12_10 TR13_0 TR13_1 TR13_2 TR13_3 TR13_4 TR13_5 TR13_6 TR13_7 TR13_8 TR13_9
+ TR13_10 TR14_0 TR14_1 TR14_2 TR14_3 TR14_4 TR14_5 TR14_6 TR14_7 TR14_8 TR14_9 TR14_10 TR15_0
+ TR15_1 TR15_2 TR15_3 TR15_4 TR15_5 TR15_6 TR15_7 TR15_8 TR15_9 TR15_10 TRIMMED Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
xcore VIN VDDL VSS VREF IBIAS EN SENSE PAD TEST TR1_0 TR1_1 TR1_2 TR1_3 TR1_4 TR1_5 TR1_6 TR1_7
+ TR1_8 TR1_9 TR1_10 TR2_0 TR2_1 TR2_2 TR2_3 TR2_4 TR2_5 TR2_6 TR2_7 TR2_8 TR2_9 TR2_10 TR3_0 TR3_1
+ TR3_2 TR3_3 TR3_4 TR3_5 TR3_6 TR3_7 TR3_8 TR3_9 TR3_10 TR4_0 TR4_1 TR4_2 TR4_3 TR4_4 TR4_5 TR4_6
+ TR4_7 TR4_8 TR4_9 TR4_10 TR5_0 TR5_1 TR5_2 TR5_3 TR5_4 TR5_5 TR5_6 TR5_7 TR5_8 TR5_9 TR5_10 TR6_0
+ TR6_1 TR6_2 TR6_3 TR6_4 TR6_5 TR6_6 TR6_7 TR6_8 TR6_9 TR6_10 TR7_0 TR7_1 TR7_2 TR7_3 TR7_4 TR7_5
+ TR7_6 TR7_7 TR7_8 TR7_9 TR7_10 TR8_0 TR8_1 TR8_2 TR8_3 TR8_4 TR8_5 TR8_6 TR8_7 TR8_8 TR8_9 TR8_10
+ TR9_0 TR9_1 TR9_2 TR9_3 TR9_4 TR9_5 TR9_6 TR9_7 TR9_8 TR9_9 TR9_10 TR10_0 TR10_1 TR10_2 TR10_3
+ TR10_4 TR10_5 TR10_6 TR10_7 TR10_8 TR10_9 TR10_10 TR11_0 TR11_1 TR11_2 TR11_3 TR11_4 TR11_5 TR11_6
+ TR11_7 TR11_8 TR11_9 TR11_10 TR12_0 TR12_1 TR12_2 TR12_3 TR12_4 TR12_5 TR12_6 TR12_7 TR12_8 TR12_9
+ TR12_10 TR13_0 TR13_1 TR13_2 TR13_3 TR13_4 TR13_5 TR13_6 TR13_7 TR13_8 TR13_9 TR13_10 TR14_0
+ TR14_1 TR14_2 TR14_3 TR14_4 TR14_5 TR14_6 TR14_7 TR14_8 TR14_9 TR14_10 TR15_0 TR15_1 TR15_2 TR15_3
+ TR15_4 TR15_5 TR15_6 TR15_7 TR15_8 TR15_9 TR15_10 TRIMMED Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 FB FB tiq_core4
.ends tiq_window4
