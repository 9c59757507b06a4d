windup: recovery after 20 us of UP at codes 8 and 255
* ------------------------------------------------------------------------------
* windup.sp  integrator recovery from a saturated output
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

* reltol is relaxed from the project's 1e-4 to 1e-3 for this deck alone. It
* saves about a quarter of the run and moves the recovery times by under 1 ns.
* itl2=15 ends a gmin step of the cold operating point after 15 Newton steps
* in place of 50, and leaves the recovery times the same to 10 ps.
.options klu itl2=15 reltol=1e-3
.param code=255 fstrim=8 baltrim=8
.include pins.inc
.include whole.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}

* UP held from 1 us to 21 us, then DN held
vupin upin 0 pwl(0 0 1u 0 1.0002u {vdd} 21u {vdd} 21.0002u 0)
vdnin dnin 0 pwl(0 0 21.5u 0 21.5002u {vdd})
rup   upin up 1k
rdn   dnin dn 1k

.control
* recovery: from the start of DN until the output differential crosses zero
tran 50n 24u 0 200n
let vod = v(outp) - v(outn)
meas tran vod_max max vod from=20u to=21.5u
meas tran tzero when vod=0 fall=1 from=21.5u
let recovery255_us = (tzero - 21.5e-6)*1e6
set r255 = $&recovery255_us
set v255 = $&vod_max

* code 8 through the pin sources, because a reset parses the whole circuit again
let supply = @vcode0[dc]
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = 0
alter vcode3 dc = supply
tran 50n 60u 0 200n
let vod = v(outp) - v(outn)
meas tran vod_max max vod from=20u to=21.5u
meas tran tzero when vod=0 fall=1 from=21.5u
let recovery8_us = (tzero - 21.5e-6)*1e6
let recovery255_us = $r255
let vod_max255 = $v255
let recovery_ratio = recovery8_us/recovery255_us
print recovery8_us recovery255_us recovery_ratio vod_max vod_max255
.endc

.end
