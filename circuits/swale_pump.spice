* ------------------------------------------------------------------------------
* swale_pump.spice  charge pump with its loop-filter integrator
* ------------------------------------------------------------------------------

.subckt swale_pump vdd vss iref up dn
+ code0 code1 code2 code3 code4 code5 code6 code7
+ fstrim0 fstrim1 fstrim2 fstrim3 baltrim0 baltrim1 baltrim2 baltrim3 outp outn

* bias and reference
xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd vss swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd vss swale_dac

* pump
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 nctl vgp vgn rep ib_steer vdd vss swale_steer
xrep   rep vcm ib_rep vdd vss swale_repbuf
xcmi   vgp vgn vcm nctl ib_cmi vdd vss swale_cmfb

* integrator
xota   vgp vgn outp outn cmc ib_ota vdd vss swale_ota
xcmo   outp outn vcm cmc ib_cmo vdd vss swale_cmfb
xlf    vgp vgn outp outn vss swale_lf

.ends swale_pump
