servo_loop: input common-mode servo loop gain, both switches on
* ------------------------------------------------------------------------------
* servo_loop.sp  phase margin of the input common-mode servo
* ------------------------------------------------------------------------------

.include ../circuits/swale_dac.spice

* itl2=15 ends a gmin step after 15 Newton steps in place of 50, which cuts
* the operating point by a third and leaves the loop the same.
.options klu itl2=15
.param code=255 fstrim=8 baltrim=8
.include pins.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
rup   upin up 1k
rdn   dnin dn 1k

xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 nctlin vgp vgn rep ib_steer vdd 0 swale_steer
xrep   rep vcm ib_rep vdd 0 swale_repbuf
xcmi   vgp vgn vcm nctlout ib_cmi vdd 0 swale_cmfb

* loop broken between the servo amplifier and the steering cell
vinj   nctlin nctlout dc 0 ac 1

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

.control
ac dec 20 10 1g
let loop = -v(nctlout)/v(nctlin)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
meas ac dc_loop_db find loop_db at=10
let pm_deg = 180 + phase_at_ugf
print pm_deg ugf_hz dc_loop_db
op
let nctl_v = v(nctlout)
let rep_v = v(rep)
print nctl_v rep_v
.endc

.end
