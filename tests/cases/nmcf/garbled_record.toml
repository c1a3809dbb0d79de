cm1_f = 1.35e-12
cm2_f = "half a picofarad"
