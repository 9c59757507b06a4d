cmfb_loop: output common-mode loop gain of the integrator
* ------------------------------------------------------------------------------
* cmfb_loop.sp  output common-mode loop gain, ctl to cmc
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
iota  vdd   ibo   40u
icmo  vdd   ibc   10u

* ==============================================================================
* Integrator with the common-mode loop broken
* ==============================================================================
* vinj sits between the CMFB output and the OTA's cmc gate, so the voltage
* ratio across it is the loop gain with no loading correction.

xota  vgp   vgn   outp  outn  cmc ibo vdd 0 swale_ota
xcmo  outp  outn  vcm   ctl   ibc vdd 0 swale_cmfb
vinj  cmc   ctl   dc 0 ac 1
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

* loop gain
ac dec 40 1 10g
let tloop = -v(ctl)/v(cmc)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_ugf find tph at=ugf_hz
meas ac dc_loop_gain_db find tdb at=1
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
.endc

.end
