* lsa10_bias copies of vbp and vbn against the 10 uA bench current, en high

vsup vdd 0 {vdd}
ven en 0 {vdd}

* bench current with its own output resistance, as in fixture.inc
ibench vdd ibias 10u
ribench vdd ibias 10meg

xbias ibias vbp vbn vdd 0 en lsa10_bias

* PMOS copy of MB3 (one stage-1 tail unit), drain held at the input pair's source
xcopyp pdrain vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=1
vpdrain pdrain 0 0.55

* NMOS copy of MB1, drain held at the stage-2 pair's source
xcopyn ndrain vbn 0 0 sg13_lv_nmos w=14u l=4u ng=4
vndrain ndrain 0 0.3

.control
set wr_singlescale
set wr_vecnames
op
* both copies as positive currents: out of the PMOS drain and into the NMOS drain
let pmos = i(vpdrain)
let nmos = -i(vndrain)
wrdata bias.txt pmos nmos
.endc
.end
