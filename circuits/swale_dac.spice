* ------------------------------------------------------------------------------
* swale_dac.spice  current DAC, reference and unit array
* ------------------------------------------------------------------------------

.subckt swale_dac iref code0 code1 code2 code3 code4 code5 code6 code7
+ fstrim0 fstrim1 fstrim2 fstrim3 iout vdd vss
xref iref code0 code1 code2 code3 code4 code5 code6 code7
+ fstrim0 fstrim1 fstrim2 fstrim3 vbn vbc b0 b1 b2 b3 b4 b5 b6 b7
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss swale_dac_ref
xarray iout vbn vbc b0 b1 b2 b3 b4 b5 b6 b7
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 vdd vss swale_dac_array
.ends swale_dac
