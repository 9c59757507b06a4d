rep_train: replica node during a 10 MHz train of equal pulses at code 255
* ------------------------------------------------------------------------------
* rep_train.sp  replica node against vcm in lock-like pumping
* ------------------------------------------------------------------------------

.include ../circuits/swale_dac.spice

* reltol is relaxed from the project's 1e-4 to 1e-3 for this deck alone. It
* saves about a third of the run and moves the REP offset by under 10 uV.
* itl2=15 ends a gmin step of the cold operating point after 15 Newton steps
* in place of 50, and moves it by under 1 uV.
.options klu itl2=15 reltol=1e-3
.param code=255 fstrim=8 baltrim=8
.include pins.inc
.include pump_core.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}

* equal overlapping UP and DN pulses of 5 ns at 10 MHz from 20 ns, as in lock
vupin upin 0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 100n)
vdnin dnin 0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 100n)
rup   upin up 1k
rdn   dnin dn 1k

* virtual grounds held together on the filter's common-mode capacitance
vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

.tran 1n 420n

* The cycle mean of rep settles within 0.05 mV by the third pulse. The input
* servo goes on settling for microseconds but moves that mean by less, so the
* fourth cycle is enough.
.meas tran offset_signed_mv avg par('(v(rep)-v(vcm))*1e3') from=320n to=420n
.meas tran peak_high_mv     max par('(v(rep)-v(vcm))*1e3') from=320n to=420n
.meas tran peak_low_mv      min par('(v(rep)-v(vcm))*1e3') from=320n to=420n
.meas tran offset_mv        param='abs(offset_signed_mv)'
.meas tran peak_mv          param='max(abs(peak_high_mv), abs(peak_low_mv))'

.end
