loop_gain: signed output step after 8 UP pulses, codes 32 to 255
* ------------------------------------------------------------------------------
* loop_gain.sp  whole-circuit transfer from pump charge to output step
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

* reltol is relaxed from the project's 1e-4 to 1e-3 for this deck alone. It
* halves the time points of each transient and moves no charge by more than
* 0.1 % at any corner.
* itl2 also bounds each gmin step of the cold operating points. At 15 in place
* of 50 it about halves their Newton steps, and every node voltage stays the
* same to the digits that wrnodev writes (10 and 20 are both slower).
* Trapezoidal integration saves about a fifth of the run against gear and
* moves gain_flatness by up to 0.13 points (ff_hot).
.options klu reltol=1e-3 itl2=15 method=trap
.param code=32 fstrim=8 baltrim=8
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

* The code pins are set with alter, because alterparam needs a reset and each
* reset parses the whole circuit again.
let supply = @vdd[dc]
foreach code 32 64 128 255
  alter vcode0 dc = supply*(floor($code/1)   - 2*floor($code/2))
  alter vcode1 dc = supply*(floor($code/2)   - 2*floor($code/4))
  alter vcode2 dc = supply*(floor($code/4)   - 2*floor($code/8))
  alter vcode3 dc = supply*(floor($code/8)   - 2*floor($code/16))
  alter vcode4 dc = supply*(floor($code/16)  - 2*floor($code/32))
  alter vcode5 dc = supply*(floor($code/32)  - 2*floor($code/64))
  alter vcode6 dc = supply*(floor($code/64)  - 2*floor($code/128))
  alter vcode7 dc = supply*(floor($code/128) - 2*floor($code/256))
  tran 1n 800n 0 10n
  let vod = v(outp) - v(outn)
  meas tran vod0 avg vod from=50n to=90n
  meas tran vod1 avg vod from=750n to=800n
  let charge = (vod1 - vod0)*104e-12/2/8
  set charge$code = $&charge
end

* waveforms of the last transient, code 255
let vgp = v(xpump.vgp)
let vgn = v(xpump.vgn)
wrdata loop_gain_255.txt vod vgp vgn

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
