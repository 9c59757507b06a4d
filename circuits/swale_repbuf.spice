* ------------------------------------------------------------------------------
* swale_repbuf.spice  replica-node buffer holding rep at vcm
* ------------------------------------------------------------------------------

.subckt swale_repbuf rep vcm ib vdd vss
xcore  rep rep vcm ib vdd vss swale_repbuf_core
.ends swale_repbuf

* ==============================================================================
* Amplifier core
* ==============================================================================
* The sense input is a separate pin only so that a testbench can break the
* loop at a gate. The pump always uses swale_repbuf, with out and sense joined.
*
* Keep the output transconductance well above 125 uS at the 50 uA sink
* extreme. The servo pair in swale_steer has a gate on rep, so between pulses
* rep sees about that much negative conductance at code 255 (rep up, less N
* current, rep further up); with 20 uA left in the output device the loop had
* under 20 degrees of margin and rang.

.subckt swale_repbuf_core out sense vcm ib vdd vss

* bias
xnb    ib    ib    vss  vss sg13_hv_nmos w=8u   l=2u          $ own diode for the 10 uA at ib
xnt    tail  ib    vss  vss sg13_hv_nmos w=8u   l=2u          $ 10 uA tail

* input stage
xm1    d1    sense tail vss sg13_hv_nmos w=20u  l=2u          $ near weak inversion, 40 um2 for about 1 mV offset
xm2    x     vcm   tail vss sg13_hv_nmos w=20u  l=2u          $ matches xm1
xl1    d1    d1    vdd  vdd sg13_hv_pmos w=4u   l=2u          $ long for first-stage gain
xl2    x     d1    vdd  vdd sg13_hv_pmos w=4u   l=2u          $ matches xl1

* class-A output
xpo    out   x     vdd  vdd sg13_hv_pmos w=128u l=2u ng=32    $ 32 fingers of xl2, 160 uA at zero load, no systematic offset
xns    out   ib    vss  vss sg13_hv_nmos w=128u l=2u ng=16    $ 16 fingers of xnb, 160 uA; xpo keeps 110 uA and 0.6 mS when sinking 50 uA

* compensation
xrz    x     xz    vss  rppd w=0.5u l=7.5u                    $ 3.9 kohm, zero above the crossing, over 25 dB of gain margin
xcc    xz    out   cap_cmim w=52u l=52u                       $ 4 pF, crossing near 3.5 MHz

* Local charge reservoir for the steering events
xcd    out   vss   cap_cmim w=45u l=45u                       $ 3 pF, holds the switch kick at a pulse edge near 22 mV

* wire-load estimates
cw_out out   vss   50f
cw_x   x     vss   10f

.ends swale_repbuf_core
