dac_inl  untrimmed DAC transfer through the pump sources
* ------------------------------------------------------------------------------
* dac_inl.sp  untrimmed DAC sweep over codes 8 to 255
* ------------------------------------------------------------------------------

.include ../circuits/swale_dac.spice
* KLU factors the 1100-device array about 50 times faster than the default solver.
.options klu

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsup  vdd  0    {vdd}
iiref vdd  iref {iref}
* Output capacitance of the system bias generator and its wiring
cref  iref 0    1p

* ------------------------------------------------------------------------------
* Pump stage
* ------------------------------------------------------------------------------
* nctl is tied to rep, which centres the input servo's share of the N mirror.
xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 rep vgp vgn rep ib_steer vdd 0 swale_steer
xrep   rep vcm ib_rep vdd 0 swale_repbuf

* Bias outputs of the OTA and both CMFB amplifiers, loaded by about one VGS
rlota ib_ota 0 82k
rlcmo ib_cmo 0 82k
rlcmi ib_cmi 0 82k

* ------------------------------------------------------------------------------
* Virtual grounds
* ------------------------------------------------------------------------------
* Both inputs sit at VDD/2 through 0 V sources, as the OTA would hold them.
evg  vg  0   vdd 0 0.5
vmp  vgp vg  0
vmn  vgn vg  0

* ------------------------------------------------------------------------------
* Static pins through 1 kohm
* ------------------------------------------------------------------------------
vupin  upin  0 {vdd}
vdnin  dnin  0 0
rup    upin  up 1k
rdn    dnin  dn 1k

vbal   bals  0 {vdd}
vzero  zero  0 0
rbal0  zero  baltrim0 1k
rbal1  zero  baltrim1 1k
rbal2  zero  baltrim2 1k
rbal3  bals  baltrim3 1k
rfs0   zero  fstrim0 1k
rfs1   zero  fstrim1 1k
rfs2   zero  fstrim2 1k
rfs3   bals  fstrim3 1k

* ------------------------------------------------------------------------------
* Code bits, one code every 250 ns from code 8
* ------------------------------------------------------------------------------
vcode0 codes0 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)
rcode0 codes0 code0 1k
vcode1 codes1 0 pulse(0 {vdd} 500n 0.2n 0.2n 499.8n 1000n)
rcode1 codes1 code1 1k
vcode2 codes2 0 pulse(0 {vdd} 1000n 0.2n 0.2n 999.8n 2000n)
rcode2 codes2 code2 1k
vcode3 codes3 0 pulse({vdd} 0 2000n 0.2n 0.2n 1999.8n 4000n)
rcode3 codes3 code3 1k
vcode4 codes4 0 pulse(0 {vdd} 2000n 0.2n 0.2n 3999.8n 8000n)
rcode4 codes4 code4 1k
vcode5 codes5 0 pulse(0 {vdd} 6000n 0.2n 0.2n 7999.8n 16000n)
rcode5 codes5 code5 1k
vcode6 codes6 0 pulse(0 {vdd} 14000n 0.2n 0.2n 15999.8n 32000n)
rcode6 codes6 code6 1k
vcode7 codes7 0 pulse(0 {vdd} 30000n 0.2n 0.2n 31999.8n 64000n)
rcode7 codes7 code7 1k

* The codes are stepped in a transient, because a .dc sweep through the steer
* falls back to gmin stepping at every code and takes over half an hour.
.control
tran 20n 62u
let id_t = (i(vmp) - i(vmn))/2

* Last 30 % of every code step
let count = 248
let code = vector(count) + 8
let id = vector(count)
let k = 0
while k < count
  let t_start = (k + 0.7)*250e-9
  let t_stop = (k + 1)*250e-9
  meas tran window avg id_t from=$&t_start to=$&t_stop
  let id[k] = window
  let k = k + 1
end

setplot new
let code = tran1.code
let id = tran1.id
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_inl.txt id
let ifs_ua = id[length(id) - 1]*1e6
let i8_ua = id[0]*1e6
print ifs_ua i8_ua
.endc

.end
