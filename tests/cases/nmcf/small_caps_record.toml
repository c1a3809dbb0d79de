# Miller capacitors far too small for the typical operating point
cm1_f = 2e-13
cm2_f = 2e-13
