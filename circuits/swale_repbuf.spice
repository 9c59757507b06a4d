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

.subckt swale_repbuf_core out sense vcm ib vdd vss

* bias
xnb    ib    ib    vss  vss sg13_hv_nmos w=8u  l=2u      $ own diode for the 10 uA at ib
xnt    tail  ib    vss  vss sg13_hv_nmos w=8u  l=2u      $ 10 uA tail

* input stage
xm1    d1    sense tail vss sg13_hv_nmos w=20u l=2u      $ near weak inversion, 40 um2 for about 1 mV offset
xm2    x     vcm   tail vss sg13_hv_nmos w=20u l=2u      $ matches xm1
xl1    d1    d1    vdd  vdd sg13_hv_pmos w=4u  l=2u      $ long for first-stage gain
xl2    x     d1    vdd  vdd sg13_hv_pmos w=4u  l=2u      $ matches xl1

* class-A output
xpo    out   x     vdd  vdd sg13_hv_pmos w=56u l=2u      $ 14 x xl2, 70 uA at zero load
xns    out   ib    vss  vss sg13_hv_nmos w=56u l=2u      $ 7 x xnb, sinks the +50 uA extreme

* compensation
xrz    x     xz    vss  rppd w=0.5u l=15u                $ 7.8 kohm, zero into the left half-plane
xcc    xz    out   cap_cmim w=52u l=52u                  $ 4 pF

* Local charge reservoir for the steering events
xcd    out   vss   cap_cmim w=45u l=45u                  $ 3 pF

* wire-load estimates
cw_out out   vss   50f
cw_x   x     vss   10f

.ends swale_repbuf_core
