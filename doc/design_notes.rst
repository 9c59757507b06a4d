..
   ------------------------------------------------------------------------------
   design_notes.rst  design failures met, with cause and fix
   ------------------------------------------------------------------------------

=========================
swale-pump design notes
=========================

1. Failures and fixes
=====================

Each entry below is a failure seen in simulation while the first circuit was
built, with its cause and the fix that is now in the sources.

1.1 P1 never reached the virtual ground
---------------------------------------

The first steering driver passed the complement of UP through a transmission
gate and then a further inverter, so the complement was UP itself and both
switches of each pair had the same gate level. P1 stayed on rep at every level
of UP. The transmission gate now drives the complement switches directly, so
the true phase passes two inverters and the complement one inverter and the
gate.

1.2 N sources out of saturation at ss, -40 C, 3.0 V
---------------------------------------------------

With the first cascode bias the N2 source had 0.30 V across it against an
overdrive of 0.36 V at full scale. The NMOS bias diode was made longer (L from
2.6 um to 3.8 um), which lifts vnc by 0.15 V, and the PMOS bias diode from
1.2 um to 1.5 um, which gives P1 0.46 V of drain-source voltage at that corner.

1.3 Switch drop too large
-------------------------

The 20 um PMOS steering switches dropped 0.41 V at 319 uA at ss, -40 C,
3.0 V, against 0.25 V in the budget. They are now 30 um wide, with 15 um
dummies.

1.4 Code defaults overrode the benches
--------------------------------------

The shared pin include set code, fstrim and baltrim after the deck had set
them, and ngspice keeps the last .param. The first pulse8 run therefore
measured code 255. The include now sets no default and every deck sets all
three.

1.5 Input servo loop reversed by the VCM divider
------------------------------------------------

The CMFB amplifier returned its gain resistors (178 kohm and 20 kohm) to vref.
On the 70 kohm VCM divider this let ctl pull VCM, and with it rep, which is
the reference gate of the servo pair. The loop gain of the input servo was
+11.8 dB at DC with a phase of 180 degrees, so the loop was positive. Taking
vref from rep instead fixed the sign, but rep rises by about 40 mV on average
while the pump runs at 10 MHz, and the amplifier multiplies its reference by
nine, so nctl ran 0.45 V below rep. The amplifier now returns its gain
resistors to a private follower of vref, so vref is a gate, and both CMFB
amplifiers take the quiet VCM again. The servo loop then has 70 dB of DC gain,
a crossing at 388 kHz and 76 degrees of phase margin at tt.

1.6 Whole-circuit transients slow on the varicap
------------------------------------------------

With the varicap gates on the OTA outputs and its well on the tank level,
ngspice needed about 12 Newton iterations a time point, and one 600 ns run of
the whole circuit took 115 s. The well carries a voltage-dependent resistor in
the kit model. Tying the well to the tuning line (the usual connection of an
accumulation varactor) and the gates to the tank level halved the iterations.
A 1 pF capacitor in its place would cut them to a quarter, but the load must
remain the kit's device.

1.7 Operating point of the DAC chain at ss, -40 C
-------------------------------------------------

With the default sparse solver the operating point of the chain with the
1020-device DAC array did not converge within 6 minutes at ss, -40 C. With
KLU it takes about 10 s, so every transient and AC deck sets it. The noise
bench keeps the default solver, because KLU breaks .noise.

2. Open points
==============

The replica node rises by about 28 mV when the sources return to it after a
pulse and takes about 120 ns to settle, so at a 10 MHz reference it sits about
40 mV above VCM while the pump runs. It moves each steering node by that much
on every transition.
