ota_loop: OTA differential loop gain in its integrator
* ------------------------------------------------------------------------------
* ota_loop.sp  differential loop gain of the integrator OTA
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/swale_ota.spice
.include ../circuits/swale_cmfb.spice
.include ../circuits/swale_lf.spice

* ==============================================================================
* Supplies and bias
* ==============================================================================

vsup  vdd   0     {vdd}
vref  vcm   0     {vdd/2}
iota  vdd   ibo   10u
icmo  vdd   ibc   10u

* ==============================================================================
* Integrator with its output common-mode loop
* ==============================================================================
* The differential loop is broken at the OTA gates. Each injection source sits
* between a filter node and a MOS gate, so the voltage ratio across the pair
* is the loop gain with no loading correction.

vinp  ip    vgp   dc 0 ac 0.5
vinn  in    vgn   dc 0 ac 0.5 180
xota  ip    in    outp  outn  cmc ibo vdd 0 swale_ota
xcmo  outp  outn  vcm   cmc   ibc vdd 0 swale_cmfb
xlf   vgp   vgn   outp  outn  0 swale_lf

* bench-only DC paths so that the operating point exists
rdcp  outn  vgp   10meg
rdcn  outp  vgn   10meg

* VCO tuning input, one varicap per side, wells grounded as in the whole circuit
xvcp  outp  0     outp  0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10
xvcn  outn  0     outn  0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10

.control
set noaskquit

* operating point
op
let ocm_v = (v(outp) + v(outn))/2
let cmc_v = v(cmc)
echo "ocm_v = $&ocm_v"
echo "cmc_v = $&cmc_v"

* loop gain and OTA gain
ac dec 40 1 10g
let tloop = -(v(vgp) - v(vgn))/(v(ip) - v(in))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let adb = db((v(outp) - v(outn))/(v(ip) - v(in)))
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_ugf find tph at=ugf_hz
meas ac dc_gain_db find adb at=1
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
