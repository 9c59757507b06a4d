* ------------------------------------------------------------------------------
* pump_core.inc  pump stage between the pins and the virtual grounds
* ------------------------------------------------------------------------------
* Shared by the pump benches. It expects the nodes vdd, iref, up, dn, code0..7,
* fstrim0..3, baltrim0..3 and the virtual grounds vgp and vgn.

xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 nctl vgp vgn rep ib_steer vdd 0 swale_steer
xrep   rep vcm ib_rep vdd 0 swale_repbuf
xcmi   vgp vgn vcm nctl ib_cmi vdd 0 swale_cmfb
