* lsa10 mode controls for the trim benches: en high and gain 10, with the trim bits taken from the
* voltage of node code (0 to 127, sign in bit 6), which each bench sets from its swept index
ven en 0 {vdd}
vtap21 tap21 0 0
vtap10 tap10 0 {vdd}
vcmb cmb 0 {vdd}
vcmo cmo 0 0
vcmbp cmbp 0 0
btrim6 trim6 0 v = {vdd}*(floor(v(code)/64 + 1e-6) - 2*floor(v(code)/128 + 1e-6))
btrim5 trim5 0 v = {vdd}*(floor(v(code)/32 + 1e-6) - 2*floor(v(code)/64 + 1e-6))
btrim4 trim4 0 v = {vdd}*(floor(v(code)/16 + 1e-6) - 2*floor(v(code)/32 + 1e-6))
btrim3 trim3 0 v = {vdd}*(floor(v(code)/8 + 1e-6) - 2*floor(v(code)/16 + 1e-6))
btrim2 trim2 0 v = {vdd}*(floor(v(code)/4 + 1e-6) - 2*floor(v(code)/8 + 1e-6))
btrim1 trim1 0 v = {vdd}*(floor(v(code)/2 + 1e-6) - 2*floor(v(code)/4 + 1e-6))
btrim0 trim0 0 v = {vdd}*(floor(v(code) + 1e-6) - 2*floor(v(code)/2 + 1e-6))
