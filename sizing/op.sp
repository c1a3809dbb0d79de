* lsa10 operating point for the NMCF sizing
.include ../build/netlist/lsa10_bias.spice
.include ../build/netlist/lsa10_stage1.spice
.include ../build/netlist/lsa10_stage2.spice
.include ../build/netlist/lsa10_output.spice
.include ../build/netlist/lsa10_rnet.spice
.include ../build/netlist/lsa10_trim.spice
.include ../build/netlist/lsa10_cmsw.spice
.include ../cells/spice/lsa10.spice
.include ../cells/spice/lsa10_amp.spice
.include ../benches/fixture.inc
.include ../benches/modes.inc

vsup vsupply 0 {vdd}
iload 0 sensep dc {load}

xdut sensep 0 vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10

.control
op

* transconductances and output conductances
let gm1 = @n.xdut.xamp.xs1.xm2.nsg13_lv_pmos[gm]
let gm3 = @n.xdut.xamp.xs1.xm3.nsg13_lv_nmos[gm]
let gm4 = @n.xdut.xamp.xs1.xm4.nsg13_lv_nmos[gm]
let gm2 = @n.xdut.xamp.xs2.xm6.nsg13_lv_nmos[gm]
let gml = @n.xdut.xamp.xout.xmp.nsg13_lv_pmos[gm]
let gmf2 = @n.xdut.xamp.xout.xmn.nsg13_lv_nmos[gm]
let go1 = @n.xdut.xamp.xs1.xm2.nsg13_lv_pmos[gds] + @n.xdut.xamp.xs1.xm4.nsg13_lv_nmos[gds]
let go2 = @n.xdut.xamp.xs2.xm6.nsg13_lv_nmos[gds] + @n.xdut.xamp.xs2.xm9.nsg13_lv_pmos[gds]
* the network's 55 kOhm loads out too
let gol = @n.xdut.xamp.xout.xmp.nsg13_lv_pmos[gds] + @n.xdut.xamp.xout.xmn.nsg13_lv_nmos[gds] + 1/55e3

* node capacitances, Miller capacitors and wire estimates left out
let c_n1 = @n.xdut.xamp.xout.xmn.nsg13_lv_nmos[cgg] + @n.xdut.xamp.xs2.xm5.nsg13_lv_nmos[cgg] + @n.xdut.xamp.xs1.xm2.nsg13_lv_pmos[cdd] + @n.xdut.xamp.xs1.xm4.nsg13_lv_nmos[cdd]
let c_n1d = @n.xdut.xamp.xs1.xm3.nsg13_lv_nmos[cgg] + @n.xdut.xamp.xs1.xm4.nsg13_lv_nmos[cgg] + @n.xdut.xamp.xs2.xm6.nsg13_lv_nmos[cgg] + @n.xdut.xamp.xs1.xm1.nsg13_lv_pmos[cdd]
let c_n2 = @n.xdut.xamp.xout.xmp.nsg13_lv_pmos[cgg] + @n.xdut.xamp.xs2.xm6.nsg13_lv_nmos[cdd] + @n.xdut.xamp.xs2.xm9.nsg13_lv_pmos[cdd]
let c_out = @n.xdut.xamp.xout.xmp.nsg13_lv_pmos[cdd] + @n.xdut.xamp.xout.xmn.nsg13_lv_nmos[cdd]
let cl = 5e-12
let beta = 1/11

print gm1 gm2 gml gmf2 gm3 gm4 go1 go2 gol c_n1 c_n1d c_n2 c_out cl beta > values.txt
.endc
.end
