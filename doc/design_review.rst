..
   ------------------------------------------------------------------------------
   design_review.rst  review findings against the plan and their cover
   ------------------------------------------------------------------------------

==========================
swale-pump design review
==========================

1. Review of the plan
=====================

The plan was reviewed before any circuit existed, by reading the specification
and the plan and working concrete cases through them at the worst corner. Each
accepted finding has a failing case, a fix in the plan or in the circuit, and a
run that covers it. The table below lists the eleven findings of the first
review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run
   * - 1
     - A single 5 ns UP pulse at code 255 into the integrator at ss, -40 C,
       3.0 V: a class-A OTA with 150 uA output branches cannot sink 319 uA,
       VGP rises by about 0.3 V and the P cascode leaves saturation.
     - serious
     - C3 = 10 pF across VGP and VGN takes the pulse charge (about 80 mV a
       side), and the OTA output branches carry 250 uA.
     - loop_gain at code 255, every corner
   * - 2
     - pulse8 with VGP and VGN forced to VCM opens the input servo loop, so
       its offset rails nctl and moves the code-8 pulse by up to 5 %.
     - serious
     - Pump benches hold only the differential through two 0 V sources to
       one node with 2 x (C1 + C2). The continuous servo path (section 2,
       case 1) also closes the servo in the operating point.
     - every pump bench prints nctl
   * - 3
     - balance_8 at ss_cold with the trim set at code 255: at 10 uA the
       degeneration is 8 mV, so pair mismatch cannot be trimmed out.
     - serious
     - P1, P2 and P3 have 200 um2 of gate, N0, N1 and N2 have 288 um2, all
       cascoded.
     - balance, 5 samples at every corner
   * - 4
     - A trim that moves only P1 against P2 reaches half its range in net
       charge.
     - serious
     - The balance trim moves P1 together with N2 against P2 and N1.
     - balance, 5 samples at every corner
   * - 5
     - pulse_up_8 judged against code x 1.25 uA with nominal trims uses most
       of the 5 % on the iref spread, and 0.1 V switches carry about 90 fC.
     - serious
     - The pulse is judged against the DC code-8 current of the same run.
       Switches drop about 0.25 V at full scale and have half-size dummies.
     - pulse8 at every corner
   * - 6
     - UP held 20 us at code 8 with a wrong VCO band saturates the output,
       and recovery takes 32 times longer than at code 255.
     - serious
     - No anti-windup circuit. The recovery is measured and stated, and the
       VCO band must be selected before the loop closes.
     - windup at codes 8 and 255
   * - 7
     - Both switches on in a whole-circuit AC bench leave the differential
       remainder without a DC path.
     - moderate
     - Whole-circuit benches add a bench-only 10 Mohm across each feedback
       network, and AC benches keep the switches off.
     - ota_loop, cmfb_loop, whole-circuit transients
   * - 8
     - Wiring by port order alone gives positive feedback, or UP lowering
       V_od.
     - moderate
     - Filter from outn to vgp and from outp to vgn, VGP on the
       non-inverting input, UP raises V_od.
     - loop_gain is signed, so a falling step fails transfer_typical
   * - 9
     - A full-scale pulse moves VGP by 0.2 V and each steering node loses
       C x dV to REP.
     - moderate
     - C3 limits the excursion to about 80 mV, steering nodes are kept near
       0.2 pF, and the loss is the same share at every code.
     - gain_flatness on the whole circuit
   * - 10
     - A sign-off with about 90 transients of the extracted array in the
       balance bench alone.
     - moderate
     - baltrim by interpolation from two transients and one check, and
       faults aimed at short benches.
     - CPU time of each bench in the README
   * - 11
     - At a 10 MHz reference the 59 degrees of the loop are continuous-time
       only, and sampling costs about 11 degrees.
     - moderate
     - C2 lowered to 4 pF, giving 66 degrees continuous and about 54
       degrees sampled.
     - stated in the datasheet

2. Second review
================

A second reading of the plan raised three cases. Each was checked with the
shortest run that could show it, and each case that held is kept as a row of
the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix or reason for none
     - Covering run
   * - 1
     - At code 8 the servo acts only during the pulses, with about 2.5 fC of
       authority a side per cycle. The case held, and by more than the
       review expected. A single 5 ns pulse at code 8 leaves about 18 fC of
       edge charge on the P side and 12 fC on the N side, so the virtual
       grounds gain some 30 fC of common-mode charge per pulse (schematic,
       steering cell alone, tt).
     - A continuous servo path, fixed at up to 0.5 uA a side and independent
       of the code, drives both virtual grounds from nctl between pulses as
       well. It also closes the servo in the operating point.
     - servo_margin_8 (balance bench, nctl against rep at code 8),
       servo_loop
   * - 2
     - Source headroom was budgeted at -40 C, but slow transistors at 85 C
       and 3.0 V need more, and no sign-off corner has that crossing. At
       code 255 the P and N cascodes of the steering cell run with less
       drain-source voltage than overdrive there (about 0.38 V against
       0.48 V), while the sources themselves keep 0.55 V.
     - The full-scale trim and balance rows are also run at ss, 3.0 V,
       85 C as project rows. All three are met there, at -0.59 %, 0.12 %
       and 0.87 % in the worst of five samples.
     - fs_trimmed_ss_hot, balance_255_ss_hot, balance_8_ss_hot
   * - 3
     - No row checks the absolute pump charge at code 8, so a fixed 1 uA
       error would pass every row.
     - The balance bench sets the full-scale trim as production does and
       measures single UP and DN pulses at code 8 against 10 uA x 5 ns. The
       case held: the switch edge charge adds a few percent at ff_hot. With
       24 um switches the UP row is met (+4.6 %) and the DN row misses in
       one of five ff_hot samples (+5.4 %). It stays in signoff/pending.
     - pulse8_abs_up, pulse8_abs_dn

3. Review of the first circuit
==============================

The first whole circuit was read as a design review reads it: every leaf
netlist, the benches, the loop_gain and INL waveforms, and a clean-clone run
of the whole CI. Five cases were raised there, and a sixth (17) came later
from the crossing run. The table gives each case with its severity, the
repair and the run that covers it. The numbers continue those
of the plan's review (findings 12 to 16).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering run
   * - 12
     - A 10 MHz train of equal pulses at code 255 was said to hold REP about
       40 mV above VCM, moving each steering node by that much at every
       transition.
     - serious
     - The offset did not reproduce on the present circuit (0.35 mV to
       0.46 mV with the first buffer). The bench that was to show it found
       instead that replica_loop hid the servo pair's negative conductance
       on REP, and that the buffer had under 20 degrees while sinking
       50 uA. Its output stage now carries 160 uA with a 3.9 kohm zero
       resistor (design notes 1.16 and 1.17).
     - rep_train (rep_offset_255), replica_loop (replica_stability)
   * - 13
     - replica_loop reached its operating point only through ngspice's
       transient fallback, so a node might be unsettled.
     - moderate
     - Every operating point of the bench is followed by a 5 us transient,
       and the drift of every node is bounded (design notes 1.18).
     - replica_loop (replica_op_settled)
   * - 14
     - ota_loop loaded the OTA inputs with the filter alone.
     - moderate
     - The bench now carries the pump stage on VGP and VGN, with the
       steering cell's outputs and the input servo's sense network, both
       switches off.
     - ota_loop (ota_phase_margin, ota_dc_gain, ota_stability)
   * - 15
     - fs_trim, dac_inl and noise held VGP and VGN with a controlled source
       and tied nctl to REP, so the input servo was open.
     - moderate
     - fs_trim and dac_inl now hold the virtual grounds on the filter's
       common-mode capacitance with the real servo, because the trimmed
       full-scale figure moved by more than a tenth of its margin. The
       noise bench already did (design notes 1.20).
     - fs_trim (fs_trimmed), dac_inl (inl), noise
   * - 16
     - CI took about 33 minutes and 246 CPU-minutes before the extracted
       array was added, against 30 minutes on 8 cores and 200 CPU-minutes.
     - moderate
     - dac_inl steps its codes in a .dc sweep (design notes 1.19), and the
       balance bench estimates its trim from two operating points before
       its pulse trains. The crossing corners run outside CI, as make
       crossings. The last clean run took 24.6 minutes and 183 CPU-minutes,
       with little margin (design notes 2).
     - the CI times in the README
   * - 17
     - The startup bench with fixed-seed mismatch, run at the crossing
       corners and at tt: in sample 1 both common-mode loops rail after the
       supply ramp (nctl and cmc at the supply, VGP and VGN at 2.81 V at
       tt), so that die never starts. The nominal die and sample 2 start
       within 2.2 us.
     - serious
     - The OTA's common-mode loop could move each fold node by only 10 uA
       against a top-to-bottom mismatch of 23 uA rms. It now sets 90 uA of
       each top source through a PMOS mirror, and the OTA references have
       four fingers each (design notes 1.21, finding 18).
     - startup (startup_mismatch, two samples at each corner), cmfb_loop

4. Review of the common-mode change, the logic and the model
============================================================

The change to the OTA's common-mode loop alters the architecture of a
feedback loop, so it was reviewed as the plan was, together with the RTL of
swale_ctrl and the model bench. The cases worked through were the OTA alone
with its CMFB amplifier and filter on 40 fixed-seed mismatch samples at tt,
the common-mode loop gain at the three corners, the logic's sequences around
a pump pulse, and the CPU time of the new benches. The table continues the
numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering run
   * - 18
     - The common-mode pair of the OTA took 10 uA from each fold node and
       could move that by 10 uA either way. On 40 samples the top-to-bottom
       mismatch needed 23 uA rms a side, and 25 of the 40 samples railed.
     - serious
     - 90 uA of each 450 uA top source now comes from a PMOS mirror of 4.5
       driven by the pair. On the same samples the pair uses 17.7 uA to
       24.7 uA of its 0 to 40 uA range. The loop crossing rose to 11 to
       15 MHz with 62 to 67 degrees (design notes 1.21).
     - cmfb_loop (cmfb_stability), startup (startup_mismatch)
   * - 19
     - A code loaded on the reference clock's rising edge would switch the
       DAC at the start of a pump pulse, because a pulse starts at that
       edge.
     - serious
     - The output register loads on the falling edge and only while the
       synchronised UP and DN are both low (section 9 of the datasheet).
     - ctrl_bench (logic_bench), ctrl_flow (four slack rows)
   * - 20
     - UP and DN reach the logic asynchronously, so a direct use would
       sample them with no resolution time.
     - moderate
     - Two-stage synchroniser on the falling edge. A pulse longer than half
       a period can still meet one code change in its first two periods,
       which the datasheet states.
     - ctrl_bench (logic_bench)
   * - 21
     - The model bench's first pin table stepped the full-scale trim through
       all 16 codes in a .dc sweep and took over 7 minutes a corner, because
       each trim step and a pwl-written tie fall back to gmin stepping.
     - moderate
     - The trim changes once, with all legs on, where the leg currents are
       read, and the tie is written with floor() (design notes 1.22). A run
       takes about 3 minutes.
     - model (model_fs)


5. Review of the trim bench and the INL model
=============================================

The plan merged the fs_trim and balance benches into one trim bench, under a
lock whose three trim rows read trim figures, and repaired make's job count,
the INL model and the crossings. The merge was reviewed by reading the
requirements, the plan, the lock, the benches' code and the run records, in
ordinary operation, at limits and errors, and against the CI budget. The
table keeps the plan review's numbers of these findings (32 to 37).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering run
   * - 32
     - The merge saves only the repeated full-scale search, about 13 to 15
       of fs_trim's 21.7 CPU-minutes, so the run stays near 630
       yardsticks, and the fractional-noise states and the phase-offset
       mode will add 25 to 30 CPU-minutes.
     - serious
     - The saving is stated as measured, and the budget of 500 yardsticks
       stays open, so that later work keeps room up to 550.
     - the README's cost table, with the yardstick before and after the run
   * - 33
     - A die whose balance trim lands at 6 moves P1 and N2 by 1 %, but
       fs_trimmed read i_d with UP on at baltrim 8, a state that no shipped
       die has.
     - serious
     - fs_trimmed reads the shipped state, the mean of the UP and DN
       currents each held alone with both trims set. The search runs on
       the DN current, which the balance trim leaves alone, aimed where the
       mean at the nominal codes is right (design notes 4.1). model_fs
       compares the model with the same figure.
     - trim (fs_trimmed, fs_trimmed_ss_hot), model (model_fs). The trim
       bench prints the old figure beside the shipped one on every sample.
   * - 34
     - Search, held points and trains in one ngspice process would keep
       itl2=15 in the trains, and trains that print the same names would
       leave the runner with the last value.
     - serious
     - Every train runs in its own process with the default iteration
       limits. Every name a process prints is its own, a measured value is
       printed again only under another name, and swale/ngspice.py refuses
       a name printed twice.
     - tests/test_ngspice.py (a name printed twice, a measure printed
       again), the trim bench against the former benches on two samples a
       corner (design notes 4.2)
   * - 35
     - The INL bow of 0.2 LSB at mid codes is too large for the units'
       output conductance, and the sweep's own superposition did not call
       swale.model, so no model change could move inl_superposition.
     - serious
     - See design notes 5.
     - make inl-sweep (inl_superposition), tests/test_model.py
   * - 36
     - dac_fs builds its deck from fs_trim's search and corner text, so
       removing fs_trim.py would fail every dac_fs run and stop make before
       the pump is signed off.
     - moderate
     - The search stays in swale/fs_trim.py, which dac_fs, the model bench
       and the trim bench import. Only the trim bench's own output names
       changed.
     - dac_fs (fs_trimmed_dac, fs_trimmed_dac_nominal), unchanged in value
       on two samples a corner
   * - 37
     - make crossings named fs_trim and balance, and signoff refuses a call
       with an unknown bench, so none of its benches would run.
     - moderate
     - One call runs the trim bench with the others at all eight crossings.
     - the crossing record in datasheet section 8


6. Review of the normal mode's last open row and the cold crossings
===================================================================

A clean-clone run of the design was green with one row open,
servo_margin_8_ss_hot, and the crossing record left start-up and the
replica loop without a figure at the cold sf and fs crossings. The run
records, the steering netlist and the startup bench were read, startup and
replica_loop were rerun at sf_cold_lowv, and the servo's operating point
was read at code 8 at three corners. The table keeps the plan review's
numbers of these findings (42 to 45).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covering run
   * - 42
     - Code 8 at ss, 3.0 V, 85 C: the servo sits 117 mV to 122 mV from REP
       on every sample, because the trickle tails (gate on vpc) are in
       triode at every corner and give 0.66 uA of 1 uA at ss, so the
       trickle pair must send 71 % of its tail to the virtual ground.
     - serious
     - Each tail mirrors a diode fed by two copies of its sink and stays
       saturated with 0.32 V to spare at ss, 3.0 V, -40 C (design notes
       1.23). The idle noise was read before and after. The centred servo
       raised the code-8 pulses by about one point, and the NMOS switches
       went from 6 um to 9 um (design notes 2, attempt 5).
     - servo_margin_8_ss_hot and servo_margin_8 in the CI run of f6c3948;
       servo_margin_8 at every crossing of the crossing run (datasheet
       section 8)
   * - 43
     - Start-up at sf, 3.0 V, -40 C stops at 165 ns, because the bench
       holds the static pins at the full supply while the supply ramps,
       with no wire load on them.
     - serious
     - The pins ramp with the supply through 1 kohm with 45 fF each, and a
       pulse train holds the step to 10 ns during the ramp, where Newton
       had diverged to NaN (design notes 1.24).
     - startup and startup_mismatch at sf_cold_lowv in the crossing run;
       startup and startup_mismatch in the CI run of f6c3948
   * - 44
     - replica_loop at sf and fs, 3.0 V, -40 C finds its cold point only
       through the transient fallback, which the bench refuses.
     - moderate
     - Where the cold start falls back, the point is walked down from 85 C
       by a .dc temperature sweep and restarted from it (design notes
       1.25).
     - replica_stability and replica_op_settled at both cold crossings in
       the crossing run; tests/test_replica_loop.py
   * - 45
     - The README's results named an earlier run and showed pulse8_abs_dn
       as missed and pending, which signoff/pending no longer listed.
     - moderate
     - The README's results and cost tables, the datasheet's figures and
       signoff/pending come from the clean-clone run of f6c3948.
     - the README's results table
