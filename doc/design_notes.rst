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

1.3 Switch width
----------------

The 20 um PMOS steering switches dropped 0.41 V at 319 uA at ss, -40 C,
3.0 V, against 0.25 V in the budget, so they were widened to 30 um. At that
width a 5 ns pulse at code 8 carried 4.86 % more charge than the DC current
gives at ff_hot (pulse8), because the edge charge of the switches grows with
their width. At 24 um, with 12 um dummies, pulse8 reads +2.9 % at ff_hot and
-0.3 % at ss_cold, and the drop at full scale is about 0.35 V.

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

1.6 Varicap load in transients
------------------------------

With the varicap gates on the OTA outputs and its well on the tank level,
ngspice needed about 12 Newton iterations a time point, and one 600 ns run of
the whole circuit took 115 s. The kit model puts a voltage-dependent resistor
in the well. Turning the varicap round (well on the tuning line) halved the
iterations with the default solver, but together with KLU every
whole-circuit transient then stopped at its first time points with a time
step too small on the supply branch, and the OTA loop bench lost its AC
solution at ff_hot. Back in the usual orientation, every whole-circuit
transient at ff_hot stopped at its first time point on the varicap's
well-to-substrate diode. A varicap alone with a pulse source shows the same
at 60 C and 85 C, with either solver and any of the usual options, whenever
the well is above the substrate, and not at 27 C or with the well at 0 V. The
diode model has a junction potential of 0.1 V, which the temperature scaling
takes below zero. The benches therefore ground the varicap wells, which keeps
the gate capacitance on each output as the load.

1.7 Operating point of the DAC chain at ss, -40 C
-------------------------------------------------

With the default sparse solver the operating point of the chain with the
1020-device DAC array did not converge within 6 minutes at ss, -40 C. With
KLU it takes about 10 s, so every transient and AC deck sets it. The noise
bench keeps the default solver, because KLU breaks .noise.

1.8 DAC reference with a zero-current operating point
------------------------------------------------------

The cascode bias vbc was first copied from the trimmed PMOS mirror, which also
fed the cascode on the trim sum node, so zero current was a valid solution and
KLU found it (0.3 nA out). vbc now has its own branch from iref.

1.9 iref pin too high
---------------------

A cascoded input diode put the iref pin at 1.74 V at tt, beyond what the bias
outputs can reach. The input is now a plain diode at 0.80 V, and the sum node
of the trim mirror is cascoded from vbc instead. The 0.6 % ratio error that
this leaves is inside the trim range.

1.10 DAC code steps without overlap
-----------------------------------

At codes 71 and 81 ngspice stopped with a time step too small, because the bit
drivers turned a unit's off-switch off before its on-switch was on and the
cascode drain floated. The drivers now rise fast and fall slowly, so both
switches of a unit overlap on every change.

1.11 Full-scale search in a transient
-------------------------------------

The first full-scale search stepped fstrim in a transient and missed by
1.6 %, because vbn carries the gate area of the whole array and settles over
microseconds. The search now uses operating points.

1.12 OTA output common mode and gain
------------------------------------

The OTA tail carried 386 uA instead of 400 uA because its finger widths
differed from the reference's, which put the output common mode 93 mV high.
Matched fingers cut it to 0.5 mV. The DC gain was 58.8 dB at tt with 0.5 um
cascodes, and 64 dB to 67 dB once the cascodes were 1 um long and the input
pair wider.

1.13 Replica buffer phase margin at its sink limit
--------------------------------------------------

The replica buffer had 58 degrees at ff_hot while sinking 50 uA, because the
output device drops to 20 uA. The compensation zero resistor was raised from
5 kohm to 7.8 kohm, giving 66.6 degrees.

1.14 Supply defaults in the decks
---------------------------------

The pump decks held defaults for hand runs (.param vdd=3.3 iref=10u) ahead
of the corner's own parameters, which follow at the end of the deck. In the
decks whose analyses sit in a .control block, ngspice kept the deck's 3.3 V at
ss_cold, as an operating point of the noise deck showed (VDD 3.3 V and VCM
1.65 V). The decks now set only code, fstrim and baltrim, and vdd and iref
come from the corner alone.

2. Open points
==============

At code 8 each 5 ns pulse carries a few fC of edge charge from the steering
switches. In the steering cell alone at tt, with 30 um switches, about 18 fC
more than the code current reaches VGP from the P side and 12 fC less leaves
VGN on the N side, so the differential pulse is a few percent large and the
common mode gains about 30 fC a pulse, which the continuous servo path
absorbs. The gate swing of 3.3 V on the switches couples into the steering
nodes, which jump by about 150 mV at both edges of a pulse and empty into
whichever switch conducts. The absolute charge of a code-8 pulse after the
full-scale trim (pulse8_abs_up and pulse8_abs_dn) missed 5 % at ff_hot with
30 um switches, by up to 7.3 % in the worst of five samples. Three attempts
are recorded here:

1. Separate gate drivers for the PMOS and NMOS switches, each fast in its
   turn-on direction so that every pair makes before it breaks. The edge
   charge of each side grew (+22 fC and -25 fC in the steering cell alone),
   so the drivers were not kept.
2. Delay changes in the second driver inverter moved the skew between true
   and complement from 11 ps to 155 ps and the pulse charge by less than
   0.1 fC, so timing skew is not the cause.
3. 24 um PMOS switches in place of 30 um, now in the circuit, which lowered
   pulse8 at ff_hot from 4.86 % to 2.9 %. pulse8_abs_up now holds in every
   sample, and pulse8_abs_dn misses in one of the five ff_hot samples, at
   +5.4 %.

A smaller gate swing on the switches is the next step.

The replica node rises by about 28 mV when the sources return to it after a
pulse and takes about 120 ns to settle, so at a 10 MHz reference it sat about
40 mV above VCM while the pump ran (tt, 30 um switches). It moves each steering node by that much
on every transition.

The operating point of the replica_loop bench converges only through ngspice's
transient fallback (a note of the sign-off run), so a node of that bench may
be unsettled. That bench has not yet been checked with an operating point
found directly.
