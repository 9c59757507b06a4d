* ------------------------------------------------------------------------------
* noise.inc  pump stage with both switches on, for the noise bench
* ------------------------------------------------------------------------------

.param code=255 fstrim=8 baltrim=8
.include pins.inc
.include pump_core.inc

vdd   vdd 0 {vdd}
iiref vdd iref dc {iref} ac 1

* both switches held on
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}
rup   upin up 1k
rdn   dnin dn 1k

* virtual grounds on the filter's common-mode capacitance, real input servo
vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

* i_d = (i_vgp - i_vgn)/2 read as a voltage, 1 V per A
hid   idout 0 poly(2) vmp vmn 0 0.5 -0.5
