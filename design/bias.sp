* ==============================================================================
* bias.sp              Reference current and vcmi of sh_bias
* ==============================================================================
* The corner (model sections, temperature, vdd) and the include of the bias
* block come from corner.inc, which design/tables.py writes beside a copy of
* this deck before each run.
.include corner.inc

vdda vdda 0 {vdd}
vibt ibt  0 0.6
xbias vdda 0 nb1 nb2 pcm ncm vcmi ibt sh_bias

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The test copy is half the reference, and the tester holds it at 0.6 V.
.control
op
let iref_ua = 2e6 * i(vibt)
let cmi_w_um = 1e6 * @n.xbias.xd5.nsg13_lv_nmos[w]
let cmi_l_um = 1e6 * @n.xbias.xd5.nsg13_lv_nmos[l]
echo "bias iref_ua $&iref_ua vcmi $&v(vcmi) sv $&v(xbias.sv) cmi_w_um $&cmi_w_um cmi_l_um $&cmi_l_um"
.endc
.end
