bias_check: swale_bias output currents, vcm and supply current
* ------------------------------------------------------------------------------
* bias_check.sp  swale_bias currents, vcm and supply current
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/swale_bias.spice

* ==============================================================================
* Supplies and reference
* ==============================================================================

vsup   vdd  0    {vdd}

* The reference has its own supply, so vsup reads the block alone
vrsup  vrs  0    {vdd}
iin    vrs  iref {iref}

* Each output drives an ammeter at 1.0 V, the middle of the receiving diodes
vo_dac ib_dac 0 1.0
vo_ota ib_ota 0 1.0
vo_cmo ib_cmo 0 1.0
vo_cmi ib_cmi 0 1.0
vo_rep ib_rep 0 1.0
vo_str ib_str 0 1.0

xdut   iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_str vcm vdd 0 swale_bias

.control
set noaskquit

* operating point
op
let ib_dac_ua    = i(vo_dac)*1e6
let ib_ota_ua    = i(vo_ota)*1e6
let ib_cmo_ua    = i(vo_cmo)*1e6
let ib_cmi_ua    = i(vo_cmi)*1e6
let ib_rep_ua    = i(vo_rep)*1e6
let ib_steer_ua  = i(vo_str)*1e6
let idd_ua       = -i(vsup)*1e6
let vcm_error_mv = (v(vcm) - v(vdd)/2)*1e3
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cmo_ua = $&ib_cmo_ua"
echo "ib_cmi_ua = $&ib_cmi_ua"
echo "ib_rep_ua = $&ib_rep_ua"
echo "ib_steer_ua = $&ib_steer_ua"
echo "idd_ua = $&idd_ua"
echo "vcm_error_mv = $&vcm_error_mv"

* supply from 3.0 V to 3.6 V
dc vsup 3.0 3.6 0.6
let dac_supply  = 100*(i(vo_dac)[1] - i(vo_dac)[0])/i(vo_dac)[0]
let str_supply = 100*(i(vo_str)[1] - i(vo_str)[0])/i(vo_str)[0]
let idd_max_ua  = -i(vsup)[1]*1e6
echo "dac_supply_pct = $&dac_supply"
echo "steer_supply_pct = $&str_supply"
echo "idd_max_ua = $&idd_max_ua"

* output compliance from 1.0 V to 1.4 V
dc vo_dac 1.0 1.4 0.4
let dac_compliance = 100*(i(vo_dac)[1] - i(vo_dac)[0])/i(vo_dac)[0]
echo "dac_compliance_pct = $&dac_compliance"

* power-down with iref removed
alter iin dc = 0
op
let idd_off_ua = -i(vsup)*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
