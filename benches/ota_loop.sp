ota_loop: OTA differential loop gain in its integrator, pump stage on the inputs
* ------------------------------------------------------------------------------
* ota_loop.sp  differential loop gain of the integrator OTA
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/swale_dac.spice

* The DAC array's operating point takes minutes at ss_cold with the default
* solver and seconds with KLU. itl2=15 ends a gmin step after 15 Newton
* steps in place of 50, which about halves the operating point and leaves
* gain and phase the same.
.options klu itl2=15
.param code=255 fstrim=8 baltrim=8
.include pins.inc

* ==============================================================================
* Supplies and pins
* ==============================================================================

vsup  vdd   0     {vdd}
iiref vdd   iref  {iref}

* both switches off, every source on rep
vupin upin  0     0
vdnin dnin  0     0
rup   upin  up    1k
rdn   dnin  dn    1k

* ==============================================================================
* Pump stage on the virtual grounds
* ==============================================================================
* The off output switches and the servo trickle devices of the steering cell
* and the input servo's sense network all hang on vgp and vgn.

.include pump_core.inc

* ==============================================================================
* Integrator with its output common-mode loop
* ==============================================================================
* The differential loop is broken at the OTA gates. Each injection source sits
* between a filter node and a MOS gate, so the voltage ratio across the pair
* is the loop gain with no loading correction.

vinp  ip    vgp   dc 0 ac 0.5
vinn  in    vgn   dc 0 ac 0.5 180
xota  ip    in    outp  outn  cmc ib_ota vdd 0 swale_ota
xcmo  outp  outn  vcm   cmc   ib_cmo vdd 0 swale_cmfb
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
let icm_v = (v(vgp) + v(vgn))/2
let cmc_v = v(cmc)
echo "ocm_v = $&ocm_v"
echo "icm_v = $&icm_v"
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
