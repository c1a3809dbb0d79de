# Stand-in model record for the datasheet tests, in the format of make model-record:
# round network resistances (5 kOhm and 50 kOhm) for known answers.
corner = "tt"
temp_c = 27.0

[network]
r1a = 5000.0  # sensen to inn (Ohm)
r2a = 50000.0  # inn to out (Ohm)
r1b = 5000.0  # sensep to inp (Ohm)
r2b = 50000.0  # inp to vref (Ohm)
c_net_inp = 3.47603e-14  # network capacitance at inp (F)
c_net_inn = 3.47603e-14  # network capacitance at inn (F)
c_net_out = 3.02733e-14  # network capacitance at out (F)
cl = 5e-12  # ADC sampling load (F)

[noise]
white_nv = 9.97819  # amplifier input noise density far above the flicker corner (nV/rtHz)
flicker_nv = 2798.25  # amplifier flicker noise density at 1 Hz (nV/rtHz)
rise_nv = 1.2  # amplifier noise rising with frequency, its density at 1 MHz (nV/rtHz)

[idle]
gm1 = 0.000713093  # input pair transconductance, one side (S)
gm3 = 0.000742783  # stage-1 mirror diode conductance at n1d (S)
gm4 = 0.000713402  # stage-1 mirror output transconductance, n1d to n1 (S)
go1 = 2.46827e-05  # conductance at n1 (S)
gm2 = 0.000140731  # stage-2 pair transconductance, n1 against n1d into n2 (S)
go2 = 3.7576e-06  # conductance at n2 (S)
gmf2 = 0.000818199  # output NMOS transconductance, n1 to out (S)
gml = 0.00109795  # output PMOS transconductance, n2 to out (S)
gol = 0.000240017  # conductance at out, amplifier alone (S)
c_inp = 1.01875e-12  # capacitance at inp (F)
c_inn = 1.02566e-12  # capacitance at inn (F)
c_tail = 5.62394e-13  # inp to inn through the pair's common source (F)
c_n1d = 6.22431e-12  # capacitance at n1d (F)
c_n1 = 5.67618e-12  # capacitance at n1 without Cm1 (F)
c_gd4 = 1.46354e-12  # n1d to n1 through the mirror output device (F)
c_n2 = 5.29437e-13  # capacitance at n2 without Cm2 (F)
c_s2 = 7.22034e-13  # stage-2 input transcapacitance, n1 against n1d into n2 (F)
c_out = -1.30584e-14  # capacitance at out without Cm1, Cm2 and the load (F)
cm1 = 4.36928e-12  # Miller capacitance n1 to out (F)
cm2 = 1.33103e-12  # Miller capacitance n2 to out (F)

[full]
gm1 = 0.000716189  # input pair transconductance, one side (S)
gm3 = 0.000740835  # stage-1 mirror diode conductance at n1d (S)
gm4 = 0.000713466  # stage-1 mirror output transconductance, n1d to n1 (S)
go1 = 2.35901e-05  # conductance at n1 (S)
gm2 = 0.00014123  # stage-2 pair transconductance, n1 against n1d into n2 (S)
go2 = 3.7923e-06  # conductance at n2 (S)
gmf2 = 0.00111023  # output NMOS transconductance, n1 to out (S)
gml = 0.00137561  # output PMOS transconductance, n2 to out (S)
gol = 4.316e-05  # conductance at out, amplifier alone (S)
c_inp = 1.01518e-12  # capacitance at inp (F)
c_inn = 1.022e-12  # capacitance at inn (F)
c_tail = 5.60257e-13  # inp to inn through the pair's common source (F)
c_n1d = 6.22368e-12  # capacitance at n1d (F)
c_n1 = 5.87451e-12  # capacitance at n1 without Cm1 (F)
c_gd4 = 1.46655e-12  # n1d to n1 through the mirror output device (F)
c_n2 = 5.3787e-13  # capacitance at n2 without Cm2 (F)
c_s2 = 7.29206e-13  # stage-2 input transcapacitance, n1 against n1d into n2 (F)
c_out = 1.29235e-13  # capacitance at out without Cm1, Cm2 and the load (F)
cm1 = 3.69133e-12  # Miller capacitance n1 to out (F)
cm2 = 1.33324e-12  # Miller capacitance n2 to out (F)
