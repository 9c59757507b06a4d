replica_loop: swale_repbuf loop gain with the steering cell on rep
* ------------------------------------------------------------------------------
* replica_loop.sp  replica buffer loop gain and offset
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/swale_bias.spice
.include ../circuits/swale_dac_ref.spice
.include ../circuits/swale_dac_array.spice
.include ../circuits/swale_dac.spice
.include ../circuits/swale_steer.spice
.include ../circuits/swale_repbuf.spice
.param code=255 fstrim=8 baltrim=8
.include pins.inc

* ==============================================================================
* Supplies, reference and pins
* ==============================================================================

vsup   vdd   0     {vdd}
iin    vdd   iref  {iref}

vup    ups   0     0
rup    ups   up    1k
vdn    dns   0     0
rdn    dns   dn    1k

* Unused bias outputs end in their receiving diodes' range
vo_ota ib_ota 0    1.0
vo_cmo ib_cmo 0    1.0
vo_cmi ib_cmi 0    1.0

* Virtual grounds, held at half the supply
vhold  vgx   0     {vdd/2}
vvgp   vgp   vgx   0
vvgn   vgn   vgx   0

* ==============================================================================
* Pump stage with every source steered into rep
* ==============================================================================
* nctl sits on vcm, where the input servo holds it at this loop's frequencies.
* The servo pair's other gate is on rep and loads it with a negative
* conductance. Do not tie nctl to rep: both gates then move together and the
* load disappears from the loop.

xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 vcm vgp vgn rep ib_steer vdd 0 swale_steer

* ==============================================================================
* Buffer with the loop broken at its sense gate
* ==============================================================================
* vinj sits between rep and a MOS gate, so the voltage ratio across it is the
* loop gain with no loading correction. imis stands in for the unsteered
* source mismatch at its +-50 uA extremes.

xrep   rep sense vcm ib_rep vdd 0 swale_repbuf_core
vinj   sense rep   dc 0 ac 1
imis   0     rep   dc 0

* The default solver takes minutes over the DAC array at ss_cold, KLU seconds.
* With KLU the sink and source cases at tt reach their operating point only
* through ngspice's transient fallback, so every case is followed by a 5 us
* transient from its operating point, and the post compares every node.
.option klu

* Without this, Newton misses the operating point at tt and the transient
* fallback stops on a time step too small. rep and vcm alone are set, because
* nodesets on nodes joined only by rppd stop ngspice under KLU.
.nodeset v(rep)={vdd/2} v(vcm)={vdd/2}

.control
set noaskquit

* nominal
op
wrnodev op_nominal.ic
let rep_offset_mv = (v(rep) - v(vcm))*1e3
echo "rep_offset_mv = $&rep_offset_mv"
ac dec 20 100 1g
let tdb = db(-v(rep)/v(sense))
let tph = 180/pi*cph(-v(rep)/v(sense))
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_nominal find tph at=ugf_hz
meas ac dc_loop_gain_db find tdb at=100
let pm_nominal_deg = 180 + phase_nominal
echo "pm_nominal_deg = $&pm_nominal_deg"
set pm_nominal = "$&pm_nominal_deg"
tran 100n 5u
wrnodev end_nominal.ic

* buffer sinking 50 uA
alter imis dc = 50u
op
wrnodev op_sink.ic
let rep_offset_sink_mv = (v(rep) - v(vcm))*1e3
echo "rep_offset_sink_mv = $&rep_offset_sink_mv"
ac dec 20 100 1g
let tdb = db(-v(rep)/v(sense))
let tph = 180/pi*cph(-v(rep)/v(sense))
meas ac ugf_sink when tdb=0 fall=1
meas ac phase_sink find tph at=ugf_sink
let pm_sink_deg = 180 + phase_sink
echo "pm_sink_deg = $&pm_sink_deg"
set pm_sink = "$&pm_sink_deg"
tran 100n 5u
wrnodev end_sink.ic

* buffer sourcing 50 uA
alter imis dc = -50u
op
wrnodev op_source.ic
let rep_offset_source_mv = (v(rep) - v(vcm))*1e3
echo "rep_offset_source_mv = $&rep_offset_source_mv"
ac dec 20 100 1g
let tdb = db(-v(rep)/v(sense))
let tph = 180/pi*cph(-v(rep)/v(sense))
meas ac ugf_source when tdb=0 fall=1
meas ac phase_source find tph at=ugf_source
let pm_source_deg = 180 + phase_source
echo "pm_source_deg = $&pm_source_deg"
set pm_source = "$&pm_source_deg"
tran 100n 5u
wrnodev end_source.ic

* worst of the three, carried in variables because each ac run opens a plot
let pm_deg = $pm_nominal
if $pm_sink < pm_deg
  let pm_deg = $pm_sink
end
if $pm_source < pm_deg
  let pm_deg = $pm_source
end
echo "pm_deg = $&pm_deg"
.endc

.end
