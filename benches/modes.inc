* lsa10 mode controls at the state after wake-up: en high, gain 10, trim code 0
ven en 0 {vdd}
vtap21 tap21 0 0
vtap10 tap10 0 {vdd}
vcmb cmb 0 {vdd}
vcmo cmo 0 0
vcmbp cmbp 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
