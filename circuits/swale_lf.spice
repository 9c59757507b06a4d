* ------------------------------------------------------------------------------
* swale_lf.spice  integrator loop filter in rppd and cap_cmim
* ------------------------------------------------------------------------------

.subckt swale_lf vgp vgn outp outn vss

* ==============================================================================
* Feedback, outn to vgp
* ==============================================================================

* R1 8 kohm: 30.8 squares of rppd, 7.98 kohm simulated at tt
xr1p  outn  z1p   vss rppd w=2u l=61.5u
* C1 100 pF: 74 plates of 1.355 pF
xc1p  z1p   vgp   cap_cmim w=30u l=30u m=74
* C2 4 pF across R1 and C1, 4.01 pF simulated
xc2p  outn  vgp   cap_cmim w=29.8u l=29.8u m=3

* ==============================================================================
* Feedback, outp to vgn
* ==============================================================================

xr1n  outp  z1n   vss rppd w=2u l=61.5u
xc1n  z1n   vgn   cap_cmim w=30u l=30u m=74
xc2n  outp  vgn   cap_cmim w=29.8u l=29.8u m=3

* ==============================================================================
* Input capacitor
* ==============================================================================

* C3 10 pF (9.99 pF simulated) holds the charge of one full-scale pulse
xc3   vgp   vgn   cap_cmim w=28.8u l=28.8u m=8

.ends swale_lf
