# lsa10 model parameters at tt, typical values for the model tests
corner = "tt"
temp_c = 27.0

[network]
r1a = 5000.0  # sensen to inn (Ohm)
r2a = 50000.0  # inn to out (Ohm)
r1b = 5000.0  # sensep to inp (Ohm)
r2b = 50000.0  # inp to vref (Ohm)
c_net_inp = 6e-14  # network capacitance at inp (F)
c_net_inn = 6e-14  # network capacitance at inn (F)
c_net_out = 1.1e-13  # network capacitance at out (F)
cl = 5e-12  # ADC sampling load (F)

[noise]
white_nv = 9.5  # amplifier input noise density far above the flicker corner (nV/rtHz)
flicker_nv = 120.0  # amplifier flicker noise density at 1 Hz (nV/rtHz)
rise_nv = 1.5  # amplifier noise rising with frequency, its density at 1 MHz (nV/rtHz)

[idle]
gm1 = 0.000713  # input pair transconductance, one side (S)
gm3 = 0.000718  # stage-1 mirror diode conductance at n1d (S)
gm4 = 0.000718  # stage-1 mirror output transconductance, n1d to n1 (S)
go1 = 2.93e-05  # conductance at n1 (S)
gm2 = 0.000144  # stage-2 pair transconductance, n1 against n1d into n2 (S)
go2 = 3.81e-06  # conductance at n2 (S)
gmf2 = 0.000818  # output NMOS transconductance, n1 to out (S)
gml = 0.0011  # output PMOS transconductance, n2 to out (S)
gol = 0.000258  # conductance at out, amplifier alone (S)
c_inp = 1.2e-13  # capacitance at inp (F)
c_inn = 1.2e-13  # capacitance at inn (F)
c_tail = 4e-14  # inp to inn through the pair's common source (F)
c_n1d = 6.43e-12  # capacitance at n1d (F)
c_n1 = 5.69e-12  # capacitance at n1 without Cm1 (F)
c_gd4 = 1.5e-13  # n1d to n1 through the mirror output device (F)
c_n2 = 8.8e-14  # capacitance at n2 without Cm2 (F)
c_s2 = 2e-14  # stage-2 input transcapacitance, n1 against n1d into n2 (F)
c_out = 5.3e-13  # capacitance at out without Cm1, Cm2 and the load (F)
cm1 = 3.6e-12  # Miller capacitance n1 to out (F)
cm2 = 1.3e-12  # Miller capacitance n2 to out (F)

[full]
gm1 = 0.000713  # input pair transconductance, one side (S)
gm3 = 0.000718  # stage-1 mirror diode conductance at n1d (S)
gm4 = 0.000718  # stage-1 mirror output transconductance, n1d to n1 (S)
go1 = 2.93e-05  # conductance at n1 (S)
gm2 = 0.000144  # stage-2 pair transconductance, n1 against n1d into n2 (S)
go2 = 3.81e-06  # conductance at n2 (S)
gmf2 = 0.00091  # output NMOS transconductance, n1 to out (S)
gml = 0.00135  # output PMOS transconductance, n2 to out (S)
gol = 0.00031  # conductance at out, amplifier alone (S)
c_inp = 1.2e-13  # capacitance at inp (F)
c_inn = 1.2e-13  # capacitance at inn (F)
c_tail = 4e-14  # inp to inn through the pair's common source (F)
c_n1d = 6.43e-12  # capacitance at n1d (F)
c_n1 = 5.69e-12  # capacitance at n1 without Cm1 (F)
c_gd4 = 1.5e-13  # n1d to n1 through the mirror output device (F)
c_n2 = 8.8e-14  # capacitance at n2 without Cm2 (F)
c_s2 = 2e-14  # stage-2 input transcapacitance, n1 against n1d into n2 (F)
c_out = 5.5e-13  # capacitance at out without Cm1, Cm2 and the load (F)
cm1 = 3.6e-12  # Miller capacitance n1 to out (F)
cm2 = 1.3e-12  # Miller capacitance n2 to out (F)
