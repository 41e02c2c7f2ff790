* Written by ip/tiq_window4.py: the 4-bit core in the shared fixture, FB and FBIN apart.
.include ../../ip/tiq_window4.spice
.include ../fixture.spice
.include loads.spice

xdut vin vddl 0 vref ibias en sense pad test tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6 tr1_7 tr1_8
+ tr1_9 tr1_10 tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 tr2_7 tr2_8 tr2_9 tr2_10 tr3_0 tr3_1 tr3_2
+ tr3_3 tr3_4 tr3_5 tr3_6 tr3_7 tr3_8 tr3_9 tr3_10 tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 tr4_7
+ tr4_8 tr4_9 tr4_10 tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6 tr5_7 tr5_8 tr5_9 tr5_10 tr6_0 tr6_1
+ tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 tr6_7 tr6_8 tr6_9 tr6_10 tr7_0 tr7_1 tr7_2 tr7_3 tr7_4 tr7_5 tr7_6
+ tr7_7 tr7_8 tr7_9 tr7_10 tr8_0 tr8_1 tr8_2 tr8_3 tr8_4 tr8_5 tr8_6 tr8_7 tr8_8 tr8_9 tr8_10 tr9_0
+ tr9_1 tr9_2 tr9_3 tr9_4 tr9_5 tr9_6 tr9_7 tr9_8 tr9_9 tr9_10 tr10_0 tr10_1 tr10_2 tr10_3 tr10_4
+ tr10_5 tr10_6 tr10_7 tr10_8 tr10_9 tr10_10 tr11_0 tr11_1 tr11_2 tr11_3 tr11_4 tr11_5 tr11_6 tr11_7
+ tr11_8 tr11_9 tr11_10 tr12_0 tr12_1 tr12_2 tr12_3 tr12_4 tr12_5 tr12_6 tr12_7 tr12_8 tr12_9
+ tr12_10 tr13_0 tr13_1 tr13_2 tr13_3 tr13_4 tr13_5 tr13_6 tr13_7 tr13_8 tr13_9 tr13_10 tr14_0
+ tr14_1 tr14_2 tr14_3 tr14_4 tr14_5 tr14_6 tr14_7 tr14_8 tr14_9 tr14_10 tr15_0 tr15_1 tr15_2 tr15_3
+ tr15_4 tr15_5 tr15_6 tr15_7 tr15_8 tr15_9 tr15_10 trimmed q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
+ q13 q14 q15 fb fbin tiq_core4
