* ------------------------------------------------------------------------------
* whole.inc  whole circuit with its VCO load
* ------------------------------------------------------------------------------
* Expects the nodes vdd, iref, up and dn and the pin drivers of pins.inc.

xpump vdd 0 iref up dn code0 code1 code2 code3 code4 code5 code6 code7
+     fstrim0 fstrim1 fstrim2 fstrim3 baltrim0 baltrim1 baltrim2 baltrim3 outp outn swale_pump

* VCO tuning input, one varicap a side. The wells are grounded because the
* kit's well-diode model stops a transient at the first time point once it is
* reverse-biased above about 50 C.
xvcop outp 0 outp 0 sg13_hv_svaricap w=9.74u l=0.8u nx=10
xvcon outn 0 outn 0 sg13_hv_svaricap w=9.74u l=0.8u nx=10

* bench-only DC paths across the feedback networks, so an operating point exists
rdcp  outn xpump.vgp 10meg
rdcn  outp xpump.vgn 10meg
