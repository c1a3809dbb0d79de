* lsa10 mode controls in the controller's reset state, following the supply through 1 kOhm as a
* cell's output would: en low and gain 10. The trim bits follow nodes magnitude (trim5 to trim0)
* and sign (trim6), which the bench drives.
rtap21 tap21 0 1k
rtap10 vdd tap10 1k
rcmb vdd cmb 1k
rcmo cmo 0 1k
rcmbp cmbp 0 1k
rtrim6 trim6 sign 1k
rtrim5 trim5 magnitude 1k
rtrim4 trim4 magnitude 1k
rtrim3 trim3 magnitude 1k
rtrim2 trim2 magnitude 1k
rtrim1 trim1 magnitude 1k
rtrim0 trim0 magnitude 1k
