* OUTPUT LOADS OF Q8 TO Q15
* as the fixture's on Q1 to Q7: a kit inverter and a wire
xload8 q8 0 0 vddl vddl y8 sky130_fd_sc_hd__inv_1
xload9 q9 0 0 vddl vddl y9 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 vddl vddl y10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 vddl vddl y11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 vddl vddl y12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 vddl vddl y13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 vddl vddl y14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 vddl vddl y15 sky130_fd_sc_hd__inv_1
cwire8 q8 0 10f
cwire9 q9 0 10f
cwire10 q10 0 10f
cwire11 q11 0 10f
cwire12 q12 0 10f
cwire13 q13 0 10f
cwire14 q14 0 10f
cwire15 q15 0 10f
