..
   ------------------------------------------------------------------------------
   swale_ctrl.rst  control logic of the charge pump
   ------------------------------------------------------------------------------

========================
swale_ctrl control logic
========================

1. Design
=========

swale_ctrl holds the divide-ratio code and the two trims that set the charge
pump. It is written in synthesisable SystemVerilog (rtl/swale_ctrl.sv), runs in
the reference clock domain of the microcontroller's digital core and is built
from the kit's 1.2 V standard cells (sg13g2_stdcell). The system's level
shifters carry its outputs to the static 3.3 V pins of the pump (code0 to
code7, fstrim0 to fstrim3, baltrim0 to baltrim3).

The 8-bit code and the two 4-bit trims from the core are captured on every
rising edge of clk in a pending register. Codes below 8 are clamped to 8 on
the way in, and codes 8 to 255 pass unchanged. The pending value is copied to
the output register on a falling edge of clk, so that the pump's DAC switches
half a reference period after a pump pulse has started, when a locked pulse
of a few ns is long over.

UP and DN from the phase detector are asynchronous to clk as seen by the
flip-flops. Each goes through a two-stage synchroniser clocked on the falling
edge. The output register loads only when both synchronised signals are low,
so a pulse that is still high at a falling edge (a long pulse while the loop
is unlocked) holds the outputs until it has ended. Code and trims always move
together.

2. Ports
========

The ports of swale_ctrl are listed below. Reset values hold while rst_n is
low.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Reset value
     - Function
   * - clk
     - input
     - 1
     -
     - 10 MHz reference clock of the digital core
   * - rst_n
     - input
     - 1
     -
     - reset, active low, asserted asynchronously and released synchronously
   * - code_in
     - input
     - 8
     -
     - divide ratio N from the core, captured on the rising edge
   * - fstrim_in
     - input
     - 4
     -
     - full-scale trim from the core, captured on the rising edge
   * - baltrim_in
     - input
     - 4
     -
     - UP/DN balance trim from the core, captured on the rising edge
   * - up, dn
     - input
     - 1 each
     -
     - pump pulses from the phase detector, asynchronous
   * - code
     - output
     - 8
     - 8
     - DAC code to pins code0 to code7, at least 8
   * - fstrim
     - output
     - 4
     - 8
     - full-scale trim to pins fstrim0 to fstrim3
   * - baltrim
     - output
     - 4
     - 8
     - balance trim to pins baltrim0 to baltrim3

3. Timing
=========

The timing of swale_ctrl is given below in periods T of clk (100 ns at
10 MHz). Rising edge n is followed by falling edge n, T/2 later. UP and DN are
sampled at every falling edge, and a sample reaches the load decision two
falling edges later.

.. list-table::
   :header-rows: 1

   * - Event
     - Result
   * - code_in or a trim changes, set up before rising edge n
     - pending register holds the new value after rising edge n
   * - UP and DN both low at falling edge n - 2
     - outputs load the pending value at falling edge n, T/2 after rising edge n
   * - UP or DN high at falling edge k
     - outputs hold at falling edge k + 2
   * - a long pulse is last seen high at falling edge k
     - first load at falling edge k + 3, 2 T to 3 T after the pulse ends
   * - rst_n falls
     - outputs at their reset values at once, with no clock
   * - rst_n rises before rising edge n
     - pending register loads from rising edge n + 2, outputs from falling edge n + 2

A pulse is seen only once a falling edge has sampled it. The outputs can
therefore still load at the first falling edge after the sample, so a pulse
longer than T/2 can meet one code change in its first two periods. Pulses
that end before the falling edge, as every pulse does when the loop is
locked, never meet one.

The synchroniser's first stage has T/2 to resolve before the second stage
samples it, which is ample for these flip-flops at 10 MHz.

4. Verification
===============

The self-checking testbench (tb/swale_ctrl_tb.sv) compares the outputs after
every clock edge with a behavioural model of the logic. It applies every code
from 0 to 255 with every trim value, codes below 8 in random order, code
changes during long UP and DN pulses, 3000 cycles of random codes and pulses
of every width class from a fixed seed, and reset asserted in mid-pulse and
on a falling edge. It also fails if an output moves away from a falling edge
or while a pulse older than 2 T is high. A cycle limit stops the run.

The reset testbench (tb/swale_ctrl_reset_tb.sv) asserts rst_n with the clock
stopped and every input unknown, then runs the clock, releases reset and
counts output bits that are X or Z at every edge.

Both run in Icarus through ``python3 -m swale.ctrl_bench``, which prints the
two counts below. Both must be 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - failures
     - 0 of 11010 checks
   * - reset_unknowns
     - 0 in 25 samples

A planted fault (tests/faults/ctrl_clamp_at_7.patch) moves the clamp to codes
below 7, so code 7 reaches the DAC. The testbench reports 92 failures with it.

5. Layout flow
==============

``python3 -m swale.ctrl_flow`` takes swale_ctrl through the kit's stock
OpenROAD flow for ihp-sg13g2 with the settings in flow/swale_ctrl/. Its
results go to build/ctrl_flow, or to $SIGNOFF_DIR under signoff. The
constraints are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock period
     - 10 ns, ten times the reference rate
   * - input and output delay
     - 20 % of the period on every port but clk
   * - clock uncertainty
     - 0.1 ns
   * - derate
     - set_timing_derate, early 0.95 and late 1.05, at both corners
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of sg13g2_stdcell
   * - hold slack margin
     - 0.1 ns in timing repair
   * - core utilisation
     - 25 %

Timing is repaired after the clock tree is built, with the constraints read
again and the clock propagated (post_cts.tcl). Routing tracks follow the
cells' 0.48 um by 0.42 um grid on Metal1 to Metal5.

The results after routing are listed below. They are the worst slack of any
path group at each corner, read from the final timing with extracted
parasitics, and the violations left by detailed routing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst path
   * - setup slack
     - 2.04 ns
     - 2.55 ns
     - falling-edge output register to an output port
   * - hold slack
     - 0.37 ns
     - 0.10 ns
     - output register through its load multiplexer
   * - route violations
     - 0
     -
     -

The outputs leave the falling-edge register, so their paths have half a
period, which is 50 ns at the 10 MHz reference.
The run places 38 flip-flops in a 9030 um2 core and takes about one CPU
minute.
