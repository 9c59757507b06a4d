power: supply power of the whole circuit at code 255
* ------------------------------------------------------------------------------
* power.sp  whole-circuit supply power in lock-like pumping
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

* reltol is relaxed from the project's 1e-4 to 1e-3 for this deck alone. It
* saves about a third of the run and moves the supply power by 0.5 uW.
* itl2=15 ends a gmin step of the cold operating point after 15 Newton steps
* in place of 50, and moves it by under 0.1 uW.
.options klu itl2=15 reltol=1e-3
.param code=255 fstrim=8 baltrim=8
.include pins.inc
.include whole.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}

* equal overlapping UP and DN pulses at 10 MHz, as in lock
vupin upin 0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 100n)
vdnin dnin 0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 100n)
rup   upin up 1k
rdn   dnin dn 1k

.tran 1n 600n

.meas tran isupply avg par('-i(vdd)') from=400n to=600n
.meas tran mw param='isupply*vdd*1e3'
.meas tran ocm_v find par('(v(outp)+v(outn))/2') at=600n

.end
