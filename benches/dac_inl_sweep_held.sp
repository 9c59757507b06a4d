dac_inl_sweep_held  untrimmed DAC transfer with idac held, every code
* ------------------------------------------------------------------------------
* dac_inl_sweep_held.sp  DAC sweep with idac held at the mirror's level
* ------------------------------------------------------------------------------

.include ../circuits/swale_dac.spice
* KLU factors the 1100-device array about 50 times faster than the default solver.
.options klu

* ------------------------------------------------------------------------------
* Pump stage with the DAC output held
* ------------------------------------------------------------------------------
* The instances of pump_core.inc in the same order, so that each mismatch
* sample draws the same devices as in dac_inl_sweep.sp. The DAC sinks from
* vlevel, held 1.256 V below vdd, which is the P mirror input's drop at code
* 255 and tt that swale/dac_fs.py uses. fcopy sinks the same current from
* the steer, so the pump still runs at the code's current.
xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 ihold vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 nctl vgp vgn rep ib_steer vdd 0 swale_steer
xrep   rep vcm ib_rep vdd 0 swale_repbuf
xcmi   vgp vgn vcm nctl ib_cmi vdd 0 swale_cmfb

vlevel vdd   ihold 1.256
fcopy  idac  0     vlevel 1

vdd   vdd 0 {vdd}
iiref vdd iref {iref}
cref  iref 0 1p

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

* Bias outputs of the OTA and the output CMFB amplifier, loaded by about one VGS
rlota ib_ota 0 20.5k
rlcmo ib_cmo 0 82k

* ------------------------------------------------------------------------------
* Static pins through 1 kohm: UP on, DN off, fstrim and baltrim at 8
* ------------------------------------------------------------------------------
vupin upin 0 {vdd}
vdnin dnin 0 0
rup   upin up 1k
rdn   dnin dn 1k

vbal  bals 0 {vdd}
vzero zero 0 0
rbal0 zero baltrim0 1k
rbal1 zero baltrim1 1k
rbal2 zero baltrim2 1k
rbal3 bals baltrim3 1k
rfs0  zero fstrim0 1k
rfs1  zero fstrim1 1k
rfs2  zero fstrim2 1k
rfs3  bals fstrim3 1k

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
* The codes are stepped by a .dc sweep of vstep, three points a code: hold,
* change and free. PSP has no voltage limiting, and when unit switches flip
* with idac free the Newton iteration runs away, so a plain sweep fell back
* to gmin stepping at every code and took over half an hour. At hold and
* change, idac is therefore tied through 1 milliohm to the level that a
* replica steer gives for the code; the free point has no tie and is the one
* measured. At ss_cold about one change in 20 still falls back, at some 10 s
* each. Every expression below is a flat function of v(step): a decoded node
* multiplied into the tie would put its jump into the first Newton step.

.func step_code(n)   {floor((n + 0.5)/3)}
.func step_phase(n)  {n - 3*step_code(n)}
.func step_bits(n)   {step_code(n) - (step_phase(n) < 0.5)}
.func bit(x, weight) {floor(x/weight) - 2*floor(x/(2*weight))}

vstep step 0 24

bcode0 codes0 0 v={vdd}*bit(step_bits(v(step)), 1)
bcode1 codes1 0 v={vdd}*bit(step_bits(v(step)), 2)
bcode2 codes2 0 v={vdd}*bit(step_bits(v(step)), 4)
bcode3 codes3 0 v={vdd}*bit(step_bits(v(step)), 8)
bcode4 codes4 0 v={vdd}*bit(step_bits(v(step)), 16)
bcode5 codes5 0 v={vdd}*bit(step_bits(v(step)), 32)
bcode6 codes6 0 v={vdd}*bit(step_bits(v(step)), 64)
bcode7 codes7 0 v={vdd}*bit(step_bits(v(step)), 128)
rcode0 codes0 code0 1k
rcode1 codes1 code1 1k
rcode2 codes2 code2 1k
rcode3 codes3 code3 1k
rcode4 codes4 code4 1k
rcode5 codes5 code5 1k
rcode6 codes6 code6 1k
rcode7 codes7 code7 1k

* Tie of idac, 1000 S at hold and change, none at free
btie  idac 0 i=1e3*(step_phase(v(step)) < 1.5)*v(idac, idacr)

* Replica steer fed the nominal current of the held bits. It only sets the
* level of the tie and shares nothing with the pump but the supply.
brep  idacr 0   i=1.25e-6*{iref}/10e-6*step_bits(v(step))
irib  vdd   ibr {iref}
vrvg  vgr   0   {vdd/2}
xrep_steer idacr vdd 0 0 0 0 vdd vgr vgr vgr vgr ibr vdd 0 swale_steer

.control
dc vstep 24 767 1
let id_all = i(vlevel)
let pump_all = (i(vmp) - i(vmn))/2

* Free points only
let count = 248
let code = vector(count) + 8
let id = vector(count)
let pump = vector(count)
let k = 0
while k < count
  let id[k] = id_all[3*k + 2]
  let pump[k] = pump_all[3*k + 2]
  let k = k + 1
end

* DAC current for the post, and the pump output it gives through the mirror
setplot new
let code = dc1.code
let id = dc1.id
let pump = dc1.pump
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_inl.txt id
wrdata mirror.txt pump
let ifs_ua = id[length(id) - 1]*1e6
let i8_ua = id[0]*1e6
print ifs_ua i8_ua
.endc

.end
