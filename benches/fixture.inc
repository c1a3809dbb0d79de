* lsa10 bench models shared by the testbenches
* The deck gives vsup (vsupply to 0) and iload (0 into sensep).

* supply behind 0.1 Ohm
rsup vsupply vdd 0.1

* 10 uA bias current with its own output resistance
ibench vdd ibias 10u
ribench vdd ibias 10meg

* 0.1 V reference behind 10 Ohm
vrefsrc vrefs 0 0.1
rref vrefs vref 10

* 20 mOhm shunt with 1 nH, sensed by Kelvin at its ground end
rshunt sensep shunt_l 20m
lshunt shunt_l 0 1n

* ADC sampling load
cadc out 0 5p
