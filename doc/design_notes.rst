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

1.15 Thick-oxide edge beside the first ties
-------------------------------------------

The first drawn array had 19 TGO.a errors, one a row, because the thick-oxide
box began at x = 0, only 0.12 um from the ties of the leftmost units. Its edge
now sits at -0.3 um. Each unit's tie lies 0.03 um from the thick-oxide edge of
its own source, against the 0.27 um of TGO.b, so one thick-oxide region covers
the whole array with the ties inside it.

1.16 Replica node offset not reproduced
---------------------------------------

An earlier note had REP about 40 mV above VCM on average during a 10 MHz
pulse train (tt, 30 um switches). On the present circuit, with 24 um switches
and the input servo as in note 1.5, the rep_train bench (code 255, equal
overlapping 5 ns UP and DN pulses) gives a mean of 0.35 mV to 0.46 mV with the
first buffer, at all three corners. The sources leave REP and return in
pairs (P1 with N2, P2 with N1), so REP carries only the P to N difference and
a kick at each edge: about +22 mV at the leading edge and +10 mV at the
trailing one, on the 3 pF reservoir, which the loop removes within the cycle.
The source of the 40 mV was not found. rep_offset_255 now holds the mean
within 10 mV at every corner.

1.17 The replica loop bench hid the servo load
----------------------------------------------

replica_loop tied nctl to rep. The servo pair in swale_steer has one gate on
rep, and between pulses it loads rep with a negative conductance of about
-125 uS at code 255 (tt). With nctl on rep both gates moved together and the
load vanished from the measured loop. In the pump, nctl comes from the input
servo, which is much slower than this loop, so the bench now holds nctl at
vcm. The first buffer then had 17 to 19 degrees of phase margin while sinking
50 uA, because only 20 uA was left in its output device, and a 5 uA step rang.
The output stage now carries 160 uA (xpo 128 um in 32 fingers of xl2's size,
xns 128 um in 16 fingers of xnb's size) and the zero resistor is 3.9 kohm,
which gives 79 to 89 degrees with the buffer sinking 50 uA. This supersedes
the 7.8 kohm of note 1.13. The supply current rises by about 90 uA.

1.18 Operating point of the replica loop bench
----------------------------------------------

With KLU the operating points of replica_loop at +-50 uA, and at tt even the
nominal one, are reached only through ngspice's transient fallback, after
gmin and source stepping stop on the DAC array's internal nodes. The default
solver converges directly at tt and ff_hot but needed more than five minutes
at ss_cold. Nodesets under KLU stop ngspice on nodes joined only by rppd
("needed element doesn't exist in the matrix"). The bench therefore follows
every operating point with a 5 us transient from it and compares every node
(swale/settle.py). The largest drift is a few pV at every corner, so the
operating points are settled, and replica_op_settled bounds the drift at
100 uV. After the OTA's bias change of note 1.21 the transient fallback at tt
itself stopped with a time step too small, because the bias block's Newton
path had moved. A nodeset of rep and vcm at half the supply now takes every
case at ss_cold and ff_hot and the nominal case at tt straight to the
operating point (7 s against 72 s for the failure). The sink and source cases
now start from the nominal point's node voltages (note 3.5).

1.19 DC code sweep of the DAC
-----------------------------

A plain .dc sweep of the code fell back to gmin stepping at every code and
took 4 min 41 s for 33 codes. The kit's PSP model has no voltage limiting,
and when a unit's switch gates jump from rail to rail with idac free, Newton
runs away. Ramping the pins does not help, because the bit drivers' gain is
over 1000 (b0 moved from 0.55 V to 3.11 V within a 2 mV step), nor do itl2,
tolerances, gmin stepping options, either solver or clamp diodes, and rshunt
moves the figures (1e9 ohm moved code 8 by 1.8 %). A chain of op commands
starts cold each time, about 8 s a code. The dac_inl sweep now takes three
points a code: at the first two, idac is tied through 1 mohm to the level
that a replica of the steering cell gives for that code, and at the third
the tie is gone and the point is measured. Every tie expression is a flat
function of the sweep voltage, because a tie conductance built on its own
node is linearised at zero on Newton's first step and injects 85 mA. A
ternary inside a .func that calls another .func gives "no such function" in
ngspice, so comparisons are used as 0/1 factors. On three tt samples the
sweep agrees with the former 62 us transient within 0.07 LSB at every code,
and a run takes about 1.7 CPU-minutes instead of about 9.5. At ss_cold about
one code change in 15 to 20 still falls back to gmin stepping.

1.20 Input servo in the DAC benches
-----------------------------------

fs_trim and dac_inl held VGP and VGN at VDD/2 with a controlled source and
tied nctl to rep, so the input servo was open. With the real servo and the
filter's common-mode capacitance, as in the other pump benches, the trimmed
full-scale error moved by up to 0.17 points at an unchanged trim code, and
by 0.89 points in one ss_cold sample whose trim code changed (10 to 11). That
is more than a tenth of the 3 % margin, so both benches now use the real
servo, and fs_trim refuses an operating point found through the transient
fallback. The noise bench already had the real servo.

1.21 Output common-mode loop without authority
----------------------------------------------

Mismatch sample 1 never started. After the supply ramp nctl and cmc sat at
the supply, both OTA outputs near 3.0 V and VGP and VGN at 2.81 V, and VGP
and VGN then drifted down at about 4 mV/us on the 0.5 uA servo trickle. The
cause was the OTA's common-mode control. Its degenerated pair took 10 uA
from each fold node and could move that by only 10 uA either way, while the
top sources (460 uA at vbp) and the bottom ones (tail and output sinks at
vbn) come from separate references of 5 um2 and 10 um2. On 40 fixed-seed
samples of the OTA alone with its CMFB amplifier and filter (tt), the top
to bottom mismatch needed a correction of 23 uA rms a side, and 25 of the
40 samples railed. The loop now sets 90 uA of each 450 uA top source
through a PMOS mirror of 4.5 from the pair's vhalf side, and the references
have four fingers each, fed 40 uA from the bias block, which halves their
share. On the same 40 samples the pair's share stays within 17.7 uA to
24.7 uA of its 0 to 40 uA range and the output common mode within -31 mV to
+39 mV. The loop crossing rose from 0.9 MHz to 11 to 15 MHz with 62 to 67
degrees of phase margin (cmfb_loop), and the extra supply current is about
60 uA. Every mismatch sample of the startup bench now settles within 1.7 us
at tt, ss_cold and ff_hot (eight samples each), and the project row
startup_mismatch runs two samples at each corner. The startup transient was
shortened from 40 us to 25 us with a 20 ns print step, which gave the same
settling time to 1 ns and a quarter of the run time.

1.22 Pin table sweep of the model bench
---------------------------------------

The model bench steps the pins through a table in one .dc sweep with the
idac tie of note 1.19. Written as a pwl of the sweep voltage, the tie sent
nine points in ten into gmin stepping, at about 5 s each, and the same tie
written with floor() as in dac_inl did not. A change of the full-scale trim
moves the DAC's reference loop and also falls back, so the trim changes only
once, in the last row, where all four legs are on and the drain currents of
the base and the legs are read.

1.23 Input servo off centre at ss, 3.0 V, 85 C
-----------------------------------------------

At code 8 the input servo sat 117 mV to 122 mV from REP at ss, 3.0 V, 85 C
on all five samples, against the 100 mV of servo_margin_8_ss_hot. Between
pulses the trickle is the servo's only path into the virtual grounds, and
the trains start from the idle point and move nctl by about 0.24 mV a cycle,
so the row read the trickle's DC balance. Each trickle tail took its gate
from vpc, the cascode bias, and so needed 0.6 V to 0.76 V across it, while
its drain sits one PMOS gate-source drop above the virtual grounds. It got
0.25 V to 0.55 V and was in triode at every corner, giving 0.66 uA of its
1 uA at ss, 85 C, against 0.47 uA of 0.5 uA in the sink. The trickle pair,
in moderate inversion, then had to send 71 % of its tail to the virtual
ground, which took nctl 120 mV below REP and left the main servo pair at
92 % / 8 %.

Each tail now mirrors a PMOS diode fed by two copies of the sink (same
device, same rppd, gate on ib), so the tail carries twice its sink at every
corner by construction. Tails and diode are 10/4 um with the former 0.2 V of
rppd, in weak inversion. The trickle pairs are 10/4 um in place of 2/4 um,
each pair in its own well tied to its tail, which takes the body effect and
most of the overdrive out of the tail node's drop. The operating point at
code 8 with both switches idle (nominal die, fstrim 8, baltrim 8, decks
outside the project) is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - nctl - REP, before
     - nctl - REP, after
     - Tail current, after
     - Tail VSD against saturation, after
   * - tt, 3.3 V, 27 C
     - -49.6 mV
     - -0.32 mV
     - 0.95 uA
     - 0.72 V against 0.16 V
   * - ss, 3.0 V, 85 C
     - -118.9 mV
     - -0.39 mV
     - 0.93 uA
     - 0.57 V against 0.18 V
   * - ss, 3.0 V, -40 C
     - -72.6 mV
     - -0.31 mV
     - 0.89 uA
     - 0.45 V against 0.13 V
   * - ff, 3.6 V, 85 C
     - -33.8 mV
     - -0.32 mV
     - 1.00 uA
     - 0.99 V against 0.18 V
   * - sf / fs, 3.0 V, -40 C
     - -45.9 mV / -60.9 mV
     - -0.28 mV / -0.30 mV
     - 0.89 uA
     - 0.55 V / 0.50 V against 0.13 V
   * - ff, 3.0 V, 85 C
     - -85.2 mV
     - -0.35 mV
     - 1.00 uA
     - 0.70 V against 0.18 V

The main servo pair now splits its tail about evenly when idle (0.51 uA and
0.49 uA at tt, code 8, where it was 0.76 uA and 0.24 uA). The idle noise at
tt, code 255, every switch idle, rose from 0.166 pA/rtHz to 0.208 pA/rtHz at
1 MHz, because the tails now run at their full current in weak inversion.
The reference's noise is common to both tails and cancels in i_d. With both
switches on the noise moved from 3.936 pA/rtHz to 3.938 pA/rtHz (.noise,
decks outside the project).

Centring the servo raised the N mirror by 1.7 % to 2.6 % of the code-8
current, which the off-centre servo had been taking away. The code-8 pulses
of the trim bench then rose by about one point, and pulse8_abs_up read
+5.54 % at ff_hot. Section 2 gives the fifth attempt on that edge charge.

1.24 Start-up bench pins above the supply
-----------------------------------------

Start-up at sf, 3.0 V, -40 C stopped at 165 ns with a time step too small,
on the nominal die and sample 1. The bench held every code and trim pin at
the full supply from t = 0 while the supply ramped from zero over 1 us,
which no level shifter on that supply can do, and each pin drove a bare gate
through 1 kohm. The pins now ramp with vdd through their 1 kohm, and each
carries 45 fF of route from swale_ctrl (about 300 um at 0.15 fF/um).

With the pins alone, mismatch samples 1 and 2 still stopped at about 165 ns.
The node named in the error is only the first unknown of the matrix (code0
with the former pins, iref with the new ones). On the first 40 ns step past
165 ns, with vdd near 0.5 V and the bias and trim inverters waking at
-40 C, Newton ran outn to -346 V and the source of xota.xpcn to 1.6 kV, the
PSP model returned NaN, and every shorter retry started from it. A train of
pulses in the bench now puts a breakpoint every 5 ns until the ramp ends. A
10 ns spacing moved settle_us by at most 2.6 ns and the common-mode errors
by at most 0.2 uV at tt, ss_cold and ff_hot on the same netlist, but sample 1
at ss, 3.0 V, -40 C with best-case passives then stopped at 198 ns in the
same way. A 10 ns largest step over the whole run also passes, at about
2.5 times the run time, where the 5 ns spacing costs about 1 %.

1.25 Cold operating point of the replica loop bench
---------------------------------------------------

At sf and fs, 3.0 V, -40 C, the replica_loop deck reached its operating point
only through ngspice's transient fallback, which the bench refuses, so the
replica loop had no figure at those crossings. Gmin and source stepping from
cold failed there, and so did nodesets from a point at 27 C, an itl2 of 15, a
larger gmin, itl1=1000 and 20 source steps. From cold at 85 C every one of
those dies converges. Where the cold start falls back, swale/replica_loop.py
now sweeps the temperature from 85 C down to the corner in steps of at most
5 C, writes the last point, and starts a fresh operating point from it as
nodesets. The point is carried by a .dc sweep because a second op in one
ngspice run starts from cold again. The walk and the restart still refuse
the fallback. Where the cold start converges, the output is the same as
before to every digit. A walked die costs about 40 s more. With the trickle
reference of note 1.23 the nominal die at tt walks too.

1.26 Figures moved by notes 1.23 to 1.25
----------------------------------------

The clean-clone run of commit f6c3948 is compared below with the run of
commit b7680c0 (pulse8_abs_dn from the run of 6724da0), for every row whose
worst figure moved by more than a tenth of its former margin. The new
reference devices in the steering cell shift the mismatch draws of the
devices after them, so every mismatch sample is a new die, and part of each
sampled move comes from that.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Before
     - After
     - Cause
   * - servo_margin_8 / servo_margin_8_ss_hot (100 mV)
     - 75.0 mV / 122.3 mV
     - 1.9 mV / 1.5 mV
     - trickle tails mirror their sinks (note 1.23)
   * - pulse8_abs_up / pulse8_abs_dn (+-5 %)
     - +4.80 % / +4.85 %
     - +3.44 % / -2.85 %
     - centred servo, then 9 um NMOS switches (section 2, attempt 5)
   * - pulse_up_8 / pulse_dn_8 (+-5 %)
     - +2.77 % / +2.77 % (ff_hot)
     - -1.85 % / -1.85 % (ss_cold)
     - 9 um NMOS switches
   * - balance_8 / balance_8_ss_hot (3 %)
     - 1.27 % / 0.93 %
     - 0.93 % / 0.65 %
     - centred servo, new dies
   * - balance_255 (1 %)
     - 0.16 %
     - 0.34 % (ss_cold sample 3)
     - new dies; the held points that set the balance trim are unchanged in method
   * - transfer_typical (+-5 %)
     - -1.32 %
     - -0.87 %
     - centred servo and 9 um NMOS switches, not run apart

Every other row moved by less than a tenth of its margin. The model's
largest trimmed error over codes 8 to 255 on the nominal die rose from
0.62 % to 1.11 % at ff_hot and fell from 0.92 % to 0.50 % at ss_cold, because
the centred servo raises the code-8 current of the N side. No row reads that
figure.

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
30 um switches, by up to 7.3 % in the worst of five samples. The attempts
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
4. With the extracted array in the benches, each mismatch sample draws its
   devices in the layout's order, so the five samples are new dies.
   pulse8_abs_up then read +5.02 % in ff_hot sample 5. The output-side
   dummies were widened from half the switch width (12 um and 3 um) to 20 um
   and 5 um, which lowered pulse8 at ff_hot from 2.92 % to 2.77 % (16 um
   gave 2.83 %). In the sign-off run pulse8_abs_up is then +4.80 % at worst
   and pulse8_abs_dn +5.09 % (ff_hot sample 4), still one miss.

The dummies act on only a small part of the edge charge, so the charge does
not come from the switch channels. A smaller gate swing on the switches is
the next step.

The trains had read every code-8 pulse about 0.7 % large, from the local
truncation error of their step control (note 6.9). With the step control of
note 6.9, pulse8_abs_dn reads +4.85 % on ff_hot sample 4 and +4.43 % at
reltol=1e-6, and the row is met. The edge charge is still about four points
of the five that the rows allow at ff_hot.

The centred input servo of note 1.23 removed a bias that had held the N
mirror 1.7 % to 2.6 % low at code 8, and pulse8_abs_up then read +5.54 % on
ff_hot sample 4. The new reference devices shift the mismatch draws of every
device after them, so the samples are new dies. With the reference placed
last in the steering cell, which keeps most draws, ff_hot sample 4 read
+4.95 % / +5.65 %, so the miss was the design's. A fifth attempt followed.

5. The drive lines were given ideal rails in a deck outside the project, to
   find where the excess comes from. At ff_hot the single pulse of the
   pulse8 bench read +2.42 % against its DC current. With 0.5 V taken off
   the high level of every drive line it read +5.88 %, with 0.5 V taken off
   the low level -2.65 %, and with both +0.03 %. The high level sets the
   on-charge of the NMOS switches and the low level that of the PMOS
   switches, and the two count against each other in the differential
   pulse. The excess is therefore the difference of the P and N channel
   charges, which the dummies cannot return, since each dummy takes back at
   one edge what it gave at the other. A smaller swing needs two rails
   within 0.5 V of the supplies that sink and source the drivers' charge,
   and at ss, 3.0 V, -40 C it takes overdrive from switches that already
   drop 0.3 V at full scale. The NMOS switches were widened from 6 um to
   9 um instead, with their dummies at 7.5 um, which adds N channel charge.
   The pulse8 bench then read as below.

.. list-table::
   :header-rows: 1

   * - NMOS switch width
     - tt
     - ss_cold
     - ff_hot
   * - 6 um (former)
     - +1.01 %
     - -0.44 %
     - +2.42 %
   * - 9 um (now)
     - -0.77 %
     - -1.85 %
     - +0.36 %
   * - 12 um
     - -2.57 %
     - -3.33 %
     - -1.62 %

At 9 um the worst code-8 pulse after trim is +3.44 % (UP, ff_hot sample 4)
and -2.85 % (DN, ss_cold sample 1), against +4.80 % and +4.85 % before, so
both rows hold with about 1.5 points of margin. The edge charge still spans
2.2 points over the corners, and a smaller gate swing would narrow it.

3. Cost of sign-off
===================

The sign-off run is budgeted as its user time over the user time of
`../shared/tools/yardstick` on the same idle machine, because hosts differ in
speed by two times or more. A clean-clone run of commit 99b2498 read 389
CPU-minutes on an 8-core host, about 1100 yardsticks. Each saving below
keeps every row's corners, samples and conditions. Figures before and after
come from runs of the old and new benches on the same samples, and the CPU
times from runs that shared the machine with equal load.

3.1 Earlier savings
-------------------

The CI budget has little margin. The first clean-clone run with the model,
the logic and the startup samples took 29 min 21 s on 8 cores and 212
CPU-minutes, over the 200 allowed. Four changes took it back. loop_gain's
transients got a 4 ns largest step (the default was the 1 ns print step),
which moved transfer_typical by 0.001 points and saved about 40 % of the
bench. The startup transient got a 100 ns largest step, which moved
settle_us by 5 ns and saved 30 %. The full-scale search skips a candidate
equal to the nominal code it has already simulated, which left every
fs_trim figure unchanged. The balance bench reuses its check train as the
corner train at 3.3 V and 27 C. A 1 ns largest step in the balance trains
saved only about 5 % and moved pulse8_abs_up by up to 0.05 points, so it was
not kept. The next clean-clone run (commit 400cf9c) took 26 min 56 s and 195
CPU-minutes, but a run of the same benches an hour later (commit 55595b9,
which changed only deck comments) took 30 min 38 s and 222 CPU-minutes,
every bench 10 % to 50 % slower on the shared host. Three more changes
followed. loop_gain's largest step went to 10 ns, which moved
transfer_typical by 0.003 points and gain_flatness by 0.002 points. The
windup transients got a 200 ns largest step, which left both recovery times
unchanged to 1 ns and halved the bench. The planted trim fault of the array
configuration now reruns a project row on the nominal die at tt
(fs_trimmed_dac_nominal) in place of the fifteen runs of fs_trimmed_dac. The
clean-clone run of commit 842b57d then took 25 min 33 s and 190
CPU-minutes, with every figure unchanged at the precision of the datasheet.
The balance bench is still two fifths of CI, and the host's spread alone is
larger than the margin.

3.2 Warm operating points
-------------------------

A cold operating point of a pump deck goes through dynamic gmin stepping,
about 1200 Newton steps over the 1052 devices of the extracted array, 14 s on
an idle core. With a .nodeset of every node of the same state the same point
takes about 15 steps. ngspice reads nodesets only with the netlist, so a
bench that wants them solves one point cold, writes its node voltages and
runs a second deck (swale/ngspice.py, warm_nodesets). Two traps were met. A
nodeset on a node that KLU holds no diagonal entry for stops ngspice ("needed
element doesn't exist in the matrix", then "out of memory" for every
analysis): the VCM divider's du and dl, joined only by rppd, and nodes held
only by sources. And a state that differs in UP, DN, baltrim or the code, or
in fstrim across the step from 7 to 8 where all four bits turn over, makes
Newton miss, and the point falls back to gmin stepping at a little more than
the cost of a cold one. A floating node whose nodeset came from a loaded deck
does the same. The full-scale searches were tried warm. Run beside the cold
search on the same samples, four ss_cold runs of fs_trim took 537
CPU-seconds against 756, and four ff_hot runs took 554 against 455, because
the fast dies trim below code 8. The searches therefore stay in one cold run,
and the warm start is kept where the state is the same, in the replica loop
(note 3.5).

3.3 INL through the model
-------------------------

The dac_inl bench stepped every code from 8 to 255 in a .dc sweep, about 5
CPU-minutes a sample on a loaded host, ten samples at tt. It now solves nine
points of the pin table of the model bench (code 255, and code 255 with each
bit cleared), takes each bit's current as the drop that clearing it gives,
and computes the endpoint INL of codes 8 to 255 through swale.model, in about
one CPU-minute. The full sweep is kept as `make inl-sweep` (benches/
dac_inl_sweep.sp), which also computes superposition from the sweep's own
points of the same sample, and its superposition figures equal those of the
new bench on all ten samples. The sweep reads 0.106 LSB to 0.283 LSB and
superposition 0.031 LSB to 0.159 LSB. The largest difference over the codes
is 0.012 LSB to 0.241 LSB, over 0.15 LSB on samples 1, 3 and 7, and largest
at mid codes, where the swept INL bows down by about 0.2 LSB. Bits taken at
full scale cannot see a current that depends on how many units are on, which
is the likely source. The inl row keeps 1.2 LSB of margin by either method.
The sweeps configuration holds the difference to 0.15 LSB, a tenth of the
limit, as the project's own row inl_superposition. Section 5 finds the cause
of the bow and the model that follows it.

3.4 Balance bench
-----------------

Each run searched the full-scale trim (four cold points), solved the two held
points, ran a check train at code 255 and 3.3 V and 27 C, corrected the trim
from it where needed, and ran a three-pair train at code 255 and a
three-pair train with single pulses at code 8 at the corner. The check train
never moved the code: its share was 0.06 % to 0.114 % on the first two
samples at tt and ss_cold, and the largest at tt in the last sign-off run was
0.16 %, against the 0.25 % that moves the code by one step. It is dropped, and the trim comes from the held points alone, as a
tester would set it. At code 255 the net charge of the first pair is within
0.001 % of a pulse of that of the third (tt sample 1), so the code-255 train
stops after one pair. On the first two samples at each corner net255_pct
moved by at most 0.0008 points, against a tenth of its margin of 0.084. At code 8 the single pulses were tried after one pair instead of three,
and dn8_abs_pct moved by up to 0.09 points (up8_abs_pct by 0.03), more than a
tenth of the margin of pulse8_abs_up, because the servo has not settled after
so few pulses. The code-8 train is therefore unchanged, and every code-8
figure of those six runs is the same to six digits, baltrim too. The two held
points share one run. A 2 ns largest
step in the code-8 train halved its time points, but each point took more
Newton steps, the run time stayed within 4 %, and qup and qdn moved by 0.08 %,
so it was not kept.

3.5 Replica loop bench
----------------------

The replica_loop bench now runs ngspice twice (swale/replica_loop.py). The
first run finds the nominal operating point from cold, with the nodeset of
rep and vcm of note 1.18, and writes every node voltage with wrnodev. The
second run holds the nominal, sink and source cases with those voltages as
.nodeset, so each op, ac and tran reaches its operating point in a few Newton
steps without gmin stepping. Before, every analysis solved its operating
point from cold. At tt the op, ac and tran of the sink and source cases each
went through gmin stepping, source stepping and the transient fallback, and a
run took 12.7 CPU-minutes. At ss_cold and ff_hot all nine points went through
dynamic gmin stepping in 2.4 to 3.9 CPU-minutes. A run now takes about 2
CPU-minutes at every corner. vgx is left out of the nodesets, because a node
joined only to voltage sources has no diagonal entry under KLU. Newton from a
nodeset stops within reltol, which at 1e-4 left xrep.x 60 uV from its settled
value in the sink case, and the transient reported this as drift. The op and
ac of each case are therefore solved at reltol 1e-6, and the transient keeps
the sign-off tolerance. The phase margins moved by at most 0.0001 degrees and
the REP offsets by at most 0.1 uV. The largest drift fell from 10 uV at tt,
which was the resolution of wrnodev after the fallback, to 0.001 uV, and it
stays below 0.003 uV at ss_cold and ff_hot.

3.6 Loop gain bench
-------------------

The loop_gain bench took 560 to 760 CPU-seconds a corner, the spread coming
from the load of the host. Each of its four transients started from a cold
operating point, which dynamic gmin stepping found in 1350 to 1800 Newton
steps. It then took about 1300 time points, three quarters of them within a
nanosecond of one of the sixteen pulse edges. The deck now sets reltol=1e-3
for itself, which halves the time points of each transient. It also sets
itl2=15, which ends a gmin step that has not converged after 15 iterations in
place of 50 and cuts the Newton steps of the operating points by 40 % to
50 %. Limits of 10 and 20 were slower. The code pins are set with alter in
place of alterparam and reset, so the circuit is parsed once instead of five
times. Run beside the previous deck on the same host, the bench took 281
CPU-seconds against 624 at tt, 305 against 658 at ss_cold and 239 against
559 at ff_hot, and every transient completed. No charge moved by more than
0.09 % (code 32 at ff_hot), and the operating points were the same to every
digit that wrnodev writes. transfer_typical moved by +0.009 points.
gain_flatness moved by -0.015 points at tt, +0.044 points at ss_cold and
+0.071 points at ff_hot, where it now reads 0.74 %, against a tenth of its
margin of 0.23 points. Nodesets from the operating point at code 128 did not
shorten the one at code 32 (1838 Newton steps against 1803 cold), because the
units that the code switches start on the wrong side, so the four operating
points are still found cold. method=trap would save about a quarter more of
each transient, but it moved gain_flatness by -0.055 points at ff_hot and was
run at that corner alone, so gear is kept.

3.7 Replica node train
----------------------

rep_train averaged REP over the last four of seven 10 MHz cycles. The cycle
mean settles within 0.05 mV by the third pulse, so the fourth cycle alone is
now read and the transient stops at 420 ns instead of 720 ns. rep_offset_255
moved from 0.182 mV, 0.185 mV and 0.165 mV to 0.176 mV, 0.180 mV and 0.158 mV
at tt, ss_cold and ff_hot, against a margin of 9.8 mV.

3.8 Slow process at 85 C
------------------------

The project rows at ss, 3.0 V and 85 C ran fs_trim and balance on their own,
five samples each, and each run trimmed the same die as the ss_cold run of the
same sample again. The ss_cold runs of both benches now also measure their
trimmed die at 85 C, at the corner's supply and passives, and the rows read
those figures. On the first two ss_cold samples every figure at 85 C is the
same as in the separate runs to six digits (fs_trimmed_ss_hot -0.198523 % and
-0.0218316 %, balance_255_ss_hot 0.0803861 % and 0.0732846 %, balance_8_ss_hot
0.927773 % and 0.842979 %), and CI runs ten runs fewer.

3.9 Shorter gmin steps
----------------------

The loop_gain finding of note 3.6 holds for every deck of operating points
and DC sweeps: with itl2=15 the cold full-scale point at tt took 742 Newton
steps against 1216, and its current moved by 2e-10 of itself. The held
balance points moved by under 1e-9 of themselves, and the dac_inl figures
of two ss_cold samples did not move in their six digits. These decks now set
it in their control lines (swale/ngspice.py, SHORT_GMIN_STEPS). The trains
keep the default. With itl2=15 their starting points moved within tolerance,
and the single DN pulse of the code-8 train of ss_cold sample 2 moved by
0.02 fC, 0.04 points of dn8_abs_pct, which is more than a tenth of the margin
of pulse8_abs_up. This shows that the single-pulse figures also carry about
that much numerical scatter at reltol=1e-4.

3.10 Smaller savings
--------------------

The model bench sweeps its pin table once where the corner is the trim
condition (tt), where it swept the same table twice. windup and loop_gain
set the code through the pin sources with alter instead of alterparam, because
each reset parses the whole circuit again (about 8 s). The balance, noise and
model benches share one ngspice runner (swale/ngspice.py), which reports the
simulator's own errors ahead of the measures that they leave empty.

3.11 Result
-----------

The clean-clone run of commit 2e3fcb5 took 27 min 48 s and 195.5
CPU-minutes on an 8-core host whose yardstick read 19.20 s idle right after
it, 611 yardsticks. The run of commit 94c92cb, which changed only how the
benches read their corner, took 28 min 28 s and 200.1 CPU-minutes, and the
yardstick then read 22.23 s, 540 yardsticks. Both are over the budget of
500, and the spread of the yardstick on the shared host is larger than the
gap. Every figure of both configurations is the one of the runs above, the
verdicts are unchanged (swale_dac_array PASS, swale_pump OPEN on pulse8_abs_dn alone) and the four
faults are caught. The balance bench is still two fifths of the run. Each of
its runs solves seven or eight cold operating points and simulates five pulse
events at code 8, and each event costs about as much as a cold point, so the
next savings must come from there: the code-8 train's operating point and the
held points, which start cold because Newton misses them from the node
voltages of any other state, and the model bench's corner sweep at ss_cold,
where about one point in five falls back to gmin stepping.

4. Trim bench
=============

The fs_trim and balance benches searched the full-scale trim on the same
dies, and every fs_trim run repeated a search that the balance run of the
same sample made again. One trim bench (swale/trim.py) now trims each die as
production does and measures every row that needs a trimmed die. One ngspice
process holds the operating points of the trims at 3.3 V and 27 C, a second
one the shipped state at the corner, and each train runs in a process of its
own with the default iteration limits, so itl2=15 never reaches a transient.
The search itself stays in swale/fs_trim.py, which dac_fs, the model bench
and the trim bench import.

4.1 Shipped full scale
----------------------

The balance trim has its legs on P1 and N2 only, so a step moves the UP
current at code 255 by 0.5 % and leaves DN alone. fs_trimmed read i_d with
UP on at baltrim 8, which no shipped die has once its balance code moves. It
now reads the shipped state, the mean of the UP and DN currents, each held
alone, with both trims set (trim.fs_error_pct). The former figure is printed
beside it on every sample (fs_up_baltrim8_error_pct).

The search runs on the DN current, which the balance trim leaves alone. On
the first two samples of each corner UP held alone read 0.16 % to 0.37 %
above DN, although the held net at baltrim 8 was within 0.03 % of zero, and
over all fifteen sign-off samples the two differ by -0.31 % to +0.37 %. With
one side alone the input servo sets the N sources to the P side's common
mode, so each of the two currents is close to its own P source, while the
held net also carries the N pair's mismatch. A search that aimed DN at
318.75 uA took one trim code more than the former search on three of the
six samples. The shipped figure then read +0.65 % at tt sample 1 and +0.88 %
at ff_hot sample 1, and the code-8 pulse figures moved by about a point with
the code (dn8_abs_pct +5.50 % against +4.31 % at ff_hot sample 1). The
search therefore aims the DN current at 2 x 318.75 uA x DN / (UP + DN),
with UP and DN read once at the nominal codes, which is where the mean of
the two is right. This costs one more operating point, and the search then
lands on the former code on all six samples. The balance code still moves
the shipped mean by 0.25 % a step after the search. On these six samples
every balance code is 8, and the shipped figure lies 0.08 to 0.18 points
below the former one, which is half of the difference between UP and DN
(table below, trim bench at tt, ss_cold and ff_hot, two samples each).

.. list-table::
   :header-rows: 1

   * - Sample
     - fstrim, baltrim
     - UP above DN
     - Former figure
     - Shipped figure
   * - tt 1
     - 10, 8
     - 0.37 %
     - -0.141 %
     - -0.324 %
   * - tt 2
     - 8, 8
     - 0.22 %
     - +0.220 %
     - +0.110 %
   * - ss_cold 1 (and at 85 C)
     - 13, 8
     - 0.36 %
     - -0.519 % (-0.199 %)
     - -0.699 % (-0.383 %)
   * - ss_cold 2 (and at 85 C)
     - 11, 8
     - 0.16 %
     - +0.030 % (-0.022 %)
     - -0.050 % (-0.127 %)
   * - ff_hot 1
     - 7, 8
     - 0.37 %
     - -0.101 %
     - -0.286 %
   * - ff_hot 2
     - 5, 8
     - 0.28 %
     - +0.353 %
     - +0.214 %

The model follows the same procedure (swale/model.py, fit). Its pin table
gains a row with DN alone at code 255, its full-scale trim uses the same aim,
and its full scale is the mean of DN and of UP moved by the balance code.

4.2 Same figures
----------------

The trim bench and the fs_trim and balance benches of commit 4d2951d were run
on the first two samples of tt, ss_cold and ff_hot. Every figure of the trim
bench that keeps its meaning equals the former one in all six printed
digits: fstrim, baltrim, trim_slope_pct, net255_pct, net8_pct, up8_abs_pct,
dn8_abs_pct, servo255_mv and servo8_mv, their values at 85 C in the ss_cold
runs, and the former full-scale figure. dac_fs printed the same figures as
before on the same samples and on the nominal die at each corner.

The trains keep the deck of the former balance bench, with the bias outputs
of the OTA and the CMFB amplifiers open. A first trim bench built every deck
from the stage of the operating points, which loads those outputs (20.5 kohm
and 82 kohm) and puts 1 pF on iref. Those elements carry no current that the
pump sees, but at tt sample 2 dn8_abs_pct moved from -0.053 % to +0.046 %,
up8_abs_pct from 1.744 % to 1.779 % and net8_pct from 1.005 % to 0.999 %,
while the operating points and the code-255 train were the same to six
digits. The single pulses at code 8 thus carry a numerical scatter of about
0.1 points at reltol=1e-4 with the matrix order alone (note 3.9 saw 0.04
points from the iteration limit), the same size as the 0.09 points by which
pulse8_abs_dn misses (section 2).

4.3 Runner
----------

A measure prints its own line, so the trains print each measured value again
under a name of its own (net_pair as net, q_up as qup), and swale/ngspice.py
now refuses a name printed twice in one run, with a test. Each op opens a new
plot, and a print of a vector from an earlier plot gave only ngspice's
warning that the vector is not available, which the runner let pass with the
figure missing. The runner now fails on that warning.

4.4 Cost
--------

The first clean-clone run with the trim bench (commit 219e184, empty HOME,
nothing else on the 8-core host) took 28 min 10 s and 186.5 CPU-minutes of
user time. The yardstick read 20.83 s before it and 20.20 s after it, so
the run stood at 554 yardsticks. The trim bench took 97.0 CPU-minutes, where
balance and fs_trim took 87.3 and 20.4 in the last run of the former benches,
a saving of about 11. The model bench rose from 13.6 to 17.3 CPU-minutes,
because it now sets both trims of its die and reads the shipped state, and
its pin table holds the DN row and the gain codes. dac_inl rose from 5.4 to
6.1 with its five gain codes.

Two more changes keep every figure. The full-scale search simulates the code
that it estimates from the nominal run and then only the neighbour that the
current must move to. The current rises with the code, so the other
neighbour can never be nearer the aim, and the search lands on the code of
the former search of three candidates with one cold point fewer. This holds
in the trim, model and dac_fs benches, and every dac_fs figure of the first
two samples and the nominal die of each corner is the same as before in all
six digits. At tt the corner is the trim condition, and the balance trim
leaves DN alone, so the shipped DN current is the one that the search left,
and a tt run solves one cold point fewer. On the first two samples of each
corner every trim figure is the same as before, except fs_error_pct at tt,
which moved by up to 0.00008 points with the six digits in which the search
keeps the current.

A pin table for the shipped state was also tried, stepping UP alone, DN
alone and UP at baltrim 8 through one .dc sweep a temperature as the model
bench does. It moved the figures by 0.00002 points at most, but each sweep
still solved its first point by gmin stepping twice, and the shipped runs
took longer than the cold points they replaced (81 s against about 60 s at
ss_cold under the same load), so it was not kept.

Commit 0f05d55, with both savings, was run twice from a clean clone. Both
runs gave the same figures, but the host's speed moved by up to a third
between the five yardstick runs after each, and benches that did not change
took 20 % to 200 % longer than in the run of 219e184 (replica_loop 11.6
CPU-minutes against 3.7 in the first, startup 10.3 against 7.4 in the
second). The runs read 230.7 and 209.7 CPU-minutes, 809 and 679 yardsticks
(README). On the figures of the calm run of 219e184, the saved operating
points come to about 5 CPU-minutes, which would put it near 540, still over
the target of 500.

5. INL model
============

Bits taken at full scale read the swept INL low by up to 0.241 LSB (sample 3,
code 95), and by more than 0.15 LSB on samples 1, 3 and 7. A second deck,
benches/dac_inl_sweep_held.sp, sweeps the same codes on the same samples
with the DAC output held 1.256 V below vdd (the tt drop of the P mirror input
at code 255) and its current copied into the steer. There the DAC current
adds up from its bits to within 4.4e-7 LSB on all ten samples, and its INL
is 0.038 LSB to 0.151 LSB. The pump output that the copy gives matches the
normal sweep to 25 ppm at every code, so the dies are the same and the DAC's
output conductance is worth under 0.003 LSB. The bow therefore comes from the
steer. Against code 255 its gain at code 8 runs from -0.65 % to +1.47 % over
the samples, and at code 128 from -0.19 % to +0.11 %, as a threshold offset
between P0 and P1 gives when their degeneration runs from 8 mV to 0.2 V.

The model now multiplies the summed bit currents by a gain, a fourth-order
polynomial in the logarithm of the summed current over its full-scale value,
so the gain is 1 at code 255 (swale/model.py, gain_fit). dac_inl reads codes
8, 32, 64, 128 and 192 in the same .dc table as the bit points and fits the
bits and the gain together, because a bit read by clearing it from code 255
carries the gain at its own level (bit 7 by about 0.24 LSB on sample 3). A
gain fitted over bits taken as plain drops left 0.14 LSB or more on samples 1
and 3. On the held run's pump record a cubic in the current itself, fitted
to codes 32, 64, 128 and 192, left 0.087 LSB on sample 4, whose gain rises
toward code 8 nearly as the inverse of the current. The logarithm, with code
8 among the gain codes, leaves 0.010 LSB. swale/inl.py computes the sweep's
model through the same functions from the sweep's own points. `make
inl-sweep` then reads the model within 0.003 LSB to 0.013 LSB of the sweep on
every sample, so inl_superposition is met. The dac_inl bench on samples 1
and 2 gives 0.281 LSB and 0.111 LSB, equal to the sweep's model figures in
six digits, where the bits alone gave 0.120 LSB and 0.101 LSB. Its table
grows from nine to fourteen points. The model bench reads the same gain codes
at the trim condition and at the corner, and its INL and its current error
at every code go through the gain at the corner.

6. Cost of sign-off at 500 yardsticks
=====================================

The clean-clone run of commit 8f8bac6 took 27 min 43 s and 178.3
CPU-minutes, and the yardstick read 21.33 s before it and 24.33 s after it,
502 yardsticks. The savings below were each measured by running the old and
the new deck side by side on the same dies and the same host, so that both
shared one load. Times are CPU-seconds a run on a host whose yardstick read
12.2 s.

6.1 Short gmin steps in the transients
--------------------------------------

Every cold operating point of the decks below now ends a gmin step after 15
Newton steps (itl2=15), as the decks of operating points do (note 3.9). On
the nominal die at tt, ss_cold and ff_hot the figures moved as the table
gives.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds before
     - Seconds after
     - Largest move of a figure
     - A tenth of the margin
   * - windup
     - 95, 110, 96
     - 80, 80, 80
     - none in the printed digits
     - 1.14 us
   * - pulse8
     - 82, 78, 83
     - 71, 71, 72
     - +0.030 points of dn_error_pct at tt
     - 0.22 points
   * - rep_train
     - 61, 66, 62
     - 56, 60, 57
     - +0.5 uV at ss_cold
     - 0.98 mV
   * - power
     - 94, 102, 96
     - 89, 87, 86
     - +0.05 uW at ss_cold
     - 0.09 mW
   * - ota_loop
     - 46, 41, 39
     - 28, 25, 20
     - 0.0001 dB of DC gain at ff_hot
     - 0.32 dB
   * - servo_loop
     - 28, 33, 28
     - 18, 26, 18
     - none in the printed digits
     - 3.0 degrees

startup was left alone, because its supply ramps from zero and its operating
point is trivial (42 s before and after). The code-255 train of the trim
bench now sets itl2=15 too. On the first two samples of each corner it took
23 s to 28 s against 29 s to 33 s, and net, nctl and rep stayed the same in
all ten printed digits. The code-8 train keeps the default. With itl2=15 it
saved 8 s to 14 s a run, but the single DN pulse of tt sample 1 moved from
-50.9358 fC to -50.8893 fC, 0.09 points of dn8_abs_pct, and that of ss_cold
sample 2 by 0.04 points, while pulse8_abs_dn is still missed by 0.09 points.

6.2 Looser tolerance where the margin allows
--------------------------------------------

loop_gain already runs at reltol=1e-3 (note 3.6). windup, rep_train and
power now do too, and loop_gain integrates with the trapezoidal rule. Run
beside the decks of note 6.1 on the nominal die, the figures moved as the
table gives (tt, ss_cold and ff_hot, and power at tt alone).

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds before
     - Seconds after
     - Largest move of a figure
     - A tenth of the margin
   * - windup, reltol=1e-3
     - 68, 73, 71
     - 50, 52, 51
     - 0.03 ns of recovery8_us, 0.9 ns of recovery255_us (ff_hot)
     - 1.14 us
   * - rep_train, reltol=1e-3
     - 47, 48, 48
     - 34, 32, 32
     - -6 uV (ff_hot)
     - 0.98 mV
   * - power, reltol=1e-3
     - 71
     - 45
     - -0.5 uW
     - 0.09 mW
   * - loop_gain, method=trap
     - 162, 170, 156
     - 134, 138, 125
     - -0.126 points of gain_flatness (ff_hot), +0.014 points of transfer_typical
     - 0.23 points, 0.37 points

gain_flatness read 0.113 %, 0.573 % and 0.745 % before and 0.100 %, 0.559 %
and 0.619 % after, so the integration method alone is worth about 0.1 points
of it. The trapezoidal rule rings for three time points after each rising UP
edge on VGP and VGN (steps of up to 3 mV that alternate in sign, at tt, code
255), where the gear waveform is smooth, and the two waveforms stay within
0.6 mV of each other there. V_od shows no such steps, and its final value at
code 255 is 0.24239 V against 0.24236 V with gear. Two decks were tried at reltol=1e-3 and left at 1e-4. pulse8 moved by
+2.05 points at ff_hot (up_error_pct from 2.77 % to 4.83 %) and by -1.12
points at ss_cold, against a tenth of its margin of 0.22 points. startup
stopped at ss_cold with a time step too small at node code0 during the
supply ramp, where it had saved 45 % at tt and ff_hot.

6.3 Trains of the trim bench
----------------------------

The train deck keeps only the four vectors that its measures read (.save),
which saved about 5 % of the code-8 train on tt sample 1 with every printed
value the same in ten digits. The code-8 train at 85 C of the ss_cold runs
stops after its three pairs, at 320 ns in place of 600 ns, because no row and
no table reads its single pulses. Its net charge and servo margin come from
the same time points as before.

Each ngspice process spends about 3.3 s reading the extracted array before
its first analysis. Both trains of a temperature now share one process and
one set of sources. The code-8 train runs first, so its deck and matrix are
those of a run of its own, and the code-255 train follows with the code pins
altered to 255 and short gmin steps, and stops after the first pair as
before. This saves 20 process starts a sign-off. On the first two samples
of tt, ss_cold and ff_hot every figure of the trim bench is the same as in
the run of commit d12caeb in all six printed digits.

6.4 Full-scale search of the array at typical
---------------------------------------------

At tt the corner of dac_fs is the condition of its search, with the same
idac level, so its untrimmed and trimmed points are the nominal and chosen
points of the search. They are no longer solved again. Seven runs a sign-off
save two cold points each (the five samples, the nominal row and its trim
fault), 11 s to 14 s a run against 19 s to 25 s. On the nominal die and the
first two samples error_pct moved by up to 0.00008 points, because the search
keeps the current in six digits, against a tenth of the margin of 0.26
points.

6.5 Pin table in eighths
------------------------

The model bench's pin table fell back to gmin stepping wherever a code bit
turned on, at 14 points of the sweep at the trim condition and 3 of the one
at -40 C at ss_cold, besides the cold first point of each, about 13 s each.
The model bench now sweeps in eighths of a point. The code pins ramp from
hold to change, and the other pins switch on the last eighth, because UP, DN
and both trims fall back wherever they are ramped (ramping every pin made tt
fall back at 6 points against 3 and ff_hot at 12 against 6). Beside the
sweeps of the CI run of commit 6e68317, on the same host, they took 61 s
against 49 s at tt, 131 s against 250 s at ss_cold and 129 s against 120 s at
ff_hot, and fell back at 4, 8 and 8 points against 4, 19 and 8. Every printed
fs_error_pct moved by under 4e-7 points, inl_lsb by under 1e-6 LSB and
balance_residual_pct by 4e-8 points, and the other figures in their sixth
digit at most. dac_inl, which never falls back at tt, keeps whole points.

6.6 Steering fault
------------------

The swapped steering gates were caught by pulse8, whose faulted runs took
about 7 CPU-minutes at the three corners. They are now caught by
rep_offset_255, whose bench is shorter. In a train of 5 ns pulses REP then
takes P1's current for 5 ns a cycle in place of 95 ns, and its mean leaves
VCM by 37.0 mV, 31.9 mV and 42.3 mV at tt, ss_cold and ff_hot, against 10 mV
(36.8 mV, 31.7 mV and 42.1 mV before the deck's tolerance was relaxed).

6.7 Tried and not kept
----------------------

- On the trim deck of tt sample 1 (48 s), gminfactor 3, 30 and 100, itl1=30
  and noopiter took 60 s, 46 s, 53 s, 49 s and 53 s, every current the same
  within 5e-10 of itself. None is a saving beyond the host's spread.
  Fixed gmin stepping (gminsteps 2, 4 and 8) landed on another operating
  point, with the UP current at the nominal codes 2.3 % low. A .nodeset on
  24 bias nodes, taken from the first point of the same die, left every
  point in gmin stepping and took 52 s against 42 s.
- A largest step of 250 ns or 500 ns in startup (100 ns now) and of 500 ns or
  1 us in windup (200 ns now) saved 0 s to 14 s a run, in a batch that was
  not run beside the present decks, because the local error sets the step
  after the edges. settle_us moved by up to 0.5 ns and recovery8_us by up to
  0.3 ns.

6.8 Result
----------

The clean-clone run of commit 6e68317, with the savings of notes 6.1, 6.4
and 6.6, took 16 min 23 s and 110.7 CPU-minutes, and the yardstick read
12.34 s before it and 12.27 s after it, 542 yardsticks. The run of commit
3a68ef3, with all the savings above, took 14 min 30 s and 103.3
CPU-minutes against a yardstick of 11.85 s before and 11.99 s after, 523
yardsticks. Both runs gave the figures of the runs above, the verdicts are
unchanged (swale_dac_array PASS, swale_pump OPEN on pulse8_abs_dn and
servo_margin_8_ss_hot) and the four faults are caught. The work fell by
about 13 % against the same benches before these savings, but on this host
the yardstick ran 1.8 times faster than during the run of 8f8bac6 and the
unchanged benches only 1.3 to 1.7 times faster. The trim decks and trains of
3a68ef3 also ran 5 % to 10 % slower than those of 6e68317 with the same
code, while its yardstick read 4 % faster, so the ratio is still over 500.
The run of commit d12caeb, which changed only the README and these notes,
took 13 min 25 s and 95.7 CPU-minutes with every figure the same, and the
yardstick read 11.27 s before it and 11.09 s after it, 517 yardsticks.
What remains is mostly cold operating points, about 6 s each, the start-up
of each ngspice process, about 3.3 s for the extracted array, and the
code-8 train, whose operating point and time step are held for the reason
of note 6.1. Two more trials were made. A startup deck at reltol=1e-3 with
the pins following the supply still stopped at ss_cold (both samples) with
a time step too small at node code0, and .save in the other transient decks
saved 1 % to 6 %, within the host's spread, so neither was kept.

The run of commit b7680c0, with the trains of each temperature in one
process (note 6.3), took 13 min 4 s and 91.5 CPU-minutes with every figure
and verdict the same, and the yardstick read 11.38 s before it and 12.91 s
after it, 483 yardsticks. The trim bench took 44.4 CPU-minutes against 49.5
in the run of d12caeb. A run of commit f136446, which changed only the
README, took 15 min 3 s and 106.4 CPU-minutes with every figure the same,
every bench 15 % to 25 % slower, and the yardstick at 12.51 s before and
11.75 s after, 543 yardsticks. A run of commit f7da234, again with only the
notes changed, took 13 min 16 s and 93.8 CPU-minutes with every figure the
same, and the yardstick read 11.30 s before and 10.80 s after, 521
yardsticks. The same benches thus read 483, 543 and 521, and the host's
spread is larger than the margin to 500. The savings still open
are one ngspice process for the search, the shipped state and the trains of
a trim run (about 2.5 CPU-minutes), and short gmin steps in the code-8 train
once pulse8_abs_dn has margin (about 3 CPU-minutes).

6.9 Step control of the pulse trains
------------------------------------

The charge of a single 5 ns pulse at code 8 depends on the step control far
more than the figures above showed. The code-8 train of the trim bench ran
at reltol=1e-4 with ngspice's trtol of 7 and a 0.5 ns largest step. Run
again with the same die and deck and only the tolerances changed (tt sample
1, code-8 train alone), the UP and DN pulses read:

.. list-table::
   :header-rows: 1

   * - Step control
     - Newton steps
     - UP pulse
     - DN pulse
   * - trtol 7, largest step 0.5 ns (former)
     - 6681
     - 50.311 fC
     - -50.936 fC
   * - trtol 7, largest step 2 ns
     - 4822
     - 50.352 fC
     - -50.897 fC
   * - trtol 3, largest step 5 ns (now)
     - 4979
     - 50.166 fC
     - -50.783 fC
   * - trtol 2, largest step 5 ns
     - 5529
     - 50.112 fC
     - -50.730 fC
   * - trtol 1, largest step 5 ns
     - 6450
     - 50.061 fC
     - -50.660 fC
   * - reltol=1e-5, largest step 0.5 ns
     - 9810
     - 50.041 fC
     - -50.644 fC
   * - reltol=1e-6, largest step 2 ns
     - 13657
     - 49.979 fC
     - -50.581 fC

All but the first two rows use short gmin steps on the operating point,
which move the pulses by under 1e-5 of themselves at these tolerances
(-50.7827 fC against -50.7826 fC at trtol 3). The pulses converge as the
local truncation error tightens, and a tighter Newton tolerance alone does
not move them, so the local error of the steps about the edges sets them.
The former control read both pulses about 0.7 % large, and the 0.04 to 0.09
points by which the iteration limit, the matrix order or a 2 ns largest step
moved them (notes 3.4, 4.2 and 6.1) were changes of that error. At trtol 3
the local error, not the largest step, sets the step between pulses, so the
largest step is 5 ns. Both trains of the trim bench and the trains at 85 C
now run that way (swale/trim.py, TRAIN_OPTIONS). The code-8 train takes 25 %
fewer Newton steps, the code-255 train 14 % fewer (1534 against 1792) and the
two trains at 85 C of ss_cold sample 1 24 % fewer (4459 against 5908).

On the worst dies of each corner, run at reltol=1e-6 with a 2 ns largest
step as the reference, every pulse figure moved towards the reference, so
the new figure is the better one:

.. list-table::
   :header-rows: 1

   * - Die
     - Figure
     - Former
     - Now
     - reltol=1e-6
   * - tt 1
     - up8_abs_pct / dn8_abs_pct
     - +0.62 / +1.87
     - +0.33 / +1.57
     - -0.04 / +1.16
   * - ss_cold 1
     - up8_abs_pct / dn8_abs_pct
     - -2.85 / -1.36
     - -2.92 / -1.43
     - -3.04 / -1.58
   * - ss_cold 2
     - up8_abs_pct / dn8_abs_pct
     - -1.46 / -3.24
     - -1.55 / -3.32
     - -1.64 / -3.43
   * - ff_hot 4
     - up8_abs_pct / dn8_abs_pct
     - +4.36 / +5.09
     - +4.04 / +4.85
     - +3.63 / +4.43
   * - ff_hot 5
     - up8_abs_pct / dn8_abs_pct
     - +4.80 / +2.80
     - +4.49 / +2.62
     - +4.09 / +2.16

Every other figure of the trains moved by under a tenth of its row's margin
on the first two samples of tt and ss_cold and all five of ff_hot: net8_pct
by up to 0.03 points (0.19), net255_pct by up to 0.002 points (0.084),
servo8_mv by up to 0.009 mV (4.8 mV), and at 85 C net8_hot_pct by 0.022
points (0.21), net255_hot_pct by 0.0005 points (0.08) and servo8_hot_mv by
0.004 mV, on a row that misses by 22 mV. The operating points, the trims and
every full-scale figure are the same in all six printed digits.

pulse8_abs_dn at ff_hot sample 4 now reads +4.85 %, and +4.43 % at the
reference, so the miss of section 2 came from the step control and the row is
met. The figure still reads about 0.4 points large, on the safe side of a
positive limit.

The pulse8 bench measures the same kind of pulse, against the DC code-8
current, with a 1 ns largest step. At ff_hot its error read 2.77 % (4758
Newton steps), 2.46 % with trtol=3 and a 5 ns largest step (4115), and 2.06 %
at reltol=1e-6 with a 2 ns largest step (10199), with the DC current the same
in six digits. At tt the UP error read 1.34 %, 1.12 % and 0.70 % in the same
three runs, and at ss_cold -0.31 %, -0.41 % and -0.52 %, so it too moves
towards the reference at every corner. It now runs at trtol=3 with a 5 ns
largest step.
