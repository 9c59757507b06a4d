startup: whole circuit from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  common-mode settling after the supply ramp
* ------------------------------------------------------------------------------

.include ../circuits/swale_pump.spice
.include ../circuits/swale_dac.spice

.options klu
.param code=255 fstrim=8 baltrim=8
.include whole.inc

* supply and reference ramp together over 1 us; 90 % is reached at 0.9 us
vdd   vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u {iref})

* Time-step pacing on the ramp. The corners of this 100-pulse train hold the
* step to 5 ns until 1 us. At -40 C a 40 ns step near 0.5 V sends Newton to
* hundreds of volts, PSP103 returns NaN and every retry starts from it, so
* the run stops with a time step too small. 10 ns was too long for one
* sample at ss, 3.0 V, -40 C with best-case passives.
vpace pace 0 pulse(0 1 0 5n 5n 0 10n 100)
rpace pace 0 1meg

* Static pins. They come from level shifters on vdd, so a high pin ramps with
* the supply and never stands above it. Bit k of x is
* floor(x/2^k) - 2*floor(x/2^(k+1)).

vcode0 code0s 0 pwl(0 0 1u {vdd*(floor(code/1)   - 2*floor(code/2))})
vcode1 code1s 0 pwl(0 0 1u {vdd*(floor(code/2)   - 2*floor(code/4))})
vcode2 code2s 0 pwl(0 0 1u {vdd*(floor(code/4)   - 2*floor(code/8))})
vcode3 code3s 0 pwl(0 0 1u {vdd*(floor(code/8)   - 2*floor(code/16))})
vcode4 code4s 0 pwl(0 0 1u {vdd*(floor(code/16)  - 2*floor(code/32))})
vcode5 code5s 0 pwl(0 0 1u {vdd*(floor(code/32)  - 2*floor(code/64))})
vcode6 code6s 0 pwl(0 0 1u {vdd*(floor(code/64)  - 2*floor(code/128))})
vcode7 code7s 0 pwl(0 0 1u {vdd*(floor(code/128) - 2*floor(code/256))})
rcode0 code0s code0 1k
rcode1 code1s code1 1k
rcode2 code2s code2 1k
rcode3 code3s code3 1k
rcode4 code4s code4 1k
rcode5 code5s code5 1k
rcode6 code6s code6 1k
rcode7 code7s code7 1k

vfs0   fstrim0s 0 pwl(0 0 1u {vdd*(floor(fstrim/1) - 2*floor(fstrim/2))})
vfs1   fstrim1s 0 pwl(0 0 1u {vdd*(floor(fstrim/2) - 2*floor(fstrim/4))})
vfs2   fstrim2s 0 pwl(0 0 1u {vdd*(floor(fstrim/4) - 2*floor(fstrim/8))})
vfs3   fstrim3s 0 pwl(0 0 1u {vdd*(floor(fstrim/8) - 2*floor(fstrim/16))})
rfs0   fstrim0s fstrim0 1k
rfs1   fstrim1s fstrim1 1k
rfs2   fstrim2s fstrim2 1k
rfs3   fstrim3s fstrim3 1k

vbal0  baltrim0s 0 pwl(0 0 1u {vdd*(floor(baltrim/1) - 2*floor(baltrim/2))})
vbal1  baltrim1s 0 pwl(0 0 1u {vdd*(floor(baltrim/2) - 2*floor(baltrim/4))})
vbal2  baltrim2s 0 pwl(0 0 1u {vdd*(floor(baltrim/4) - 2*floor(baltrim/8))})
vbal3  baltrim3s 0 pwl(0 0 1u {vdd*(floor(baltrim/8) - 2*floor(baltrim/16))})
rbal0  baltrim0s baltrim0 1k
rbal1  baltrim1s baltrim1 1k
rbal2  baltrim2s baltrim2 1k
rbal3  baltrim3s baltrim3 1k

* Wire load of each pin, about 300 um of metal from swale_ctrl at 0.15 fF/um.
cwcode0 code0    0 45f
cwcode1 code1    0 45f
cwcode2 code2    0 45f
cwcode3 code3    0 45f
cwcode4 code4    0 45f
cwcode5 code5    0 45f
cwcode6 code6    0 45f
cwcode7 code7    0 45f
cwfs0   fstrim0  0 45f
cwfs1   fstrim1  0 45f
cwfs2   fstrim2  0 45f
cwfs3   fstrim3  0 45f
cwbal0  baltrim0 0 45f
cwbal1  baltrim1 0 45f
cwbal2  baltrim2 0 45f
cwbal3  baltrim3 0 45f

* pulse inputs held low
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
