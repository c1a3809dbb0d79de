* lsa10 mode controls at gain 21: taps on pa and na, Cm1b held on out, trim code 0
ven en 0 {vdd}
vtap21 tap21 0 {vdd}
vtap10 tap10 0 0
vcmb cmb 0 0
vcmo cmo 0 {vdd}
vcmbp cmbp 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
