loop_gain: signed output step after 8 UP pulses, codes 32 to 255
* ------------------------------------------------------------------------------
* loop_gain.sp  whole-circuit transfer from pump charge to output step
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

.options klu
.param code=128 fstrim=8 baltrim=8
.include pins.inc
.include whole.inc

vdd   vdd 0 {vdd}
iiref vdd iref {iref}

* 8 UP pulses of 5 ns at 20 MHz from 100 ns, DN idle
vupin upin 0 pulse(0 {vdd} 100n 0.2n 0.2n 4.8n 50n 8)
vdnin dnin 0 0
rup   upin up 1k
rdn   dnin dn 1k

.control
* C1 + C2 = 104 pF a side at typical; each charge is per pulse and side

alterparam code = 32
reset
tran 1n 800n 0 10n
let vod = v(outp) - v(outn)
meas tran vod0 avg vod from=50n to=90n
meas tran vod1 avg vod from=750n to=800n
let charge = (vod1 - vod0)*104e-12/2/8
set charge32 = $&charge

alterparam code = 64
reset
tran 1n 800n 0 10n
let vod = v(outp) - v(outn)
meas tran vod0 avg vod from=50n to=90n
meas tran vod1 avg vod from=750n to=800n
let charge = (vod1 - vod0)*104e-12/2/8
set charge64 = $&charge

alterparam code = 128
reset
tran 1n 800n 0 10n
let vod = v(outp) - v(outn)
meas tran vod0 avg vod from=50n to=90n
meas tran vod1 avg vod from=750n to=800n
let charge = (vod1 - vod0)*104e-12/2/8
set charge128 = $&charge

alterparam code = 255
reset
tran 1n 800n 0 10n
let vod = v(outp) - v(outn)
let vgp = v(xpump.vgp)
let vgn = v(xpump.vgn)
wrdata loop_gain_255.txt vod vgp vgn
meas tran vod0 avg vod from=50n to=90n
meas tran vod1 avg vod from=750n to=800n
let charge = (vod1 - vod0)*104e-12/2/8
set charge255 = $&charge

let q = vector(4)
let q[0] = $charge32/32
let q[1] = $charge64/64
let q[2] = $charge128/128
let q[3] = $charge255/255
let transfer_error_pct = ($charge128/(128*1.25e-6*5e-9) - 1)*100
let flatness_pct = 100*vecmax(abs(q - mean(q)))/mean(q)
let q32_fc = q[0]*1e15
let q255_fc = q[3]*1e15
print transfer_error_pct flatness_pct q32_fc q255_fc
.endc

.end
