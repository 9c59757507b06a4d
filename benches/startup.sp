startup: whole circuit from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  common-mode settling after the supply ramp
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

.options klu
.param code=255 fstrim=8 baltrim=8
.include pins.inc
.include whole.inc

* supply and reference ramp together over 1 us; 90 % is reached at 0.9 us
vdd   vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u {iref})

vupin upin 0 0
vdnin dnin 0 0
rup   upin up 1k
rdn   dnin dn 1k

.tran 20n 25u 0 100n

* worst common-mode error against half the supply
.meas tran t90 when v(vdd)={0.9*vdd} rise=1
.meas tran tlast when par('max(abs((v(outp)+v(outn))/2-v(vdd)/2), abs((v(xpump.vgp)+v(xpump.vgn))/2-v(vdd)/2))')=0.05 fall=last
.meas tran cm_end find par('max(abs((v(outp)+v(outn))/2-v(vdd)/2), abs((v(xpump.vgp)+v(xpump.vgn))/2-v(vdd)/2))') at=25u
.meas tran settle_us param='cm_end < 0.05 ? (tlast-t90)*1e6 : 1000'
.meas tran ocm_error_mv find par('((v(outp)+v(outn))/2-v(vdd)/2)*1e3') at=25u
.meas tran icm_error_mv find par('((v(xpump.vgp)+v(xpump.vgn))/2-v(vdd)/2)*1e3') at=25u
.meas tran nctl_v find v(xpump.nctl) at=25u

.end
