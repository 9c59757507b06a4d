pulse8: single 5 ns UP and DN pulses at code 8
* ------------------------------------------------------------------------------
* pulse8.sp  single-pulse charge against the DC code current
* ------------------------------------------------------------------------------

.include ../circuits/swale_dac.spice

* itl2=15 ends a gmin step of the cold operating point after 15 Newton
* steps in place of 50. The pulse figures move by up to 0.03 points.
* trtol=3 tightens the local truncation error, which then sets the step
* between edges, so the largest step is 5 ns. At ff_hot the pulse error read
* 2.77 % with ngspice's trtol of 7 and a 1 ns largest step, 2.46 % now in
* 14 % fewer Newton steps, and 2.06 % at reltol=1e-6 (design notes 6.9).
.options klu itl2=15 trtol=3
.param code=8 fstrim=8 baltrim=8
.include pins.inc
.include pump_core.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}

* UP held 0..200 ns, DN held 250..450 ns, then one 5 ns pulse of each
vupin upin 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 600n 0 600.2n {vdd} 605n {vdd} 605.2n 0)
vdnin dnin 0 pwl(0 0 250n 0 250.2n {vdd} 450n {vdd} 450.2n 0 750n 0 750.2n {vdd} 755n {vdd} 755.2n 0)
rup   upin up 1k
rdn   dnin dn 1k

* virtual grounds held together on the filter's common-mode capacitance
vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

.tran 1n 860n 0 5n

.meas tran iup_dc avg par('(i(vmp)-i(vmn))/2') from=150n to=200n
.meas tran idn_dc avg par('(i(vmp)-i(vmn))/2') from=400n to=450n
.meas tran qup integ par('(i(vmp)-i(vmn))/2') from=590n to=700n
.meas tran qdn integ par('(i(vmp)-i(vmn))/2') from=740n to=850n
.meas tran nctl_v find v(nctl) at=580n
.meas tran vcm_node find v(vcmnode) at=850n
.meas tran up_error_pct param='(qup/(iup_dc*5n)-1)*100'
.meas tran dn_error_pct param='(qdn/(idn_dc*5n)-1)*100'
.meas tran iup_ua param='iup_dc*1e6'

.end
