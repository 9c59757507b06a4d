# swale-pump

swale-pump is a gain-normalized, fully differential charge pump with its
active loop-filter integrator, for the fractional-N system-clock PLL of a
microcontroller on IHP SG13G2. Every device is an sg13_hv transistor or a kit
passive. An 8-bit current DAC sets the pump current to N x 1.25 uA, where N is
the integer divide ratio, so the charge-pump gain follows N and the loop
bandwidth stays fixed while N is retuned over 8:1. The full-scale current of
318.75 uA is trimmed once per die at 3.3 V and 27 C.

All four pump sources are copies of one DAC current, and a source that is not
steered to a virtual ground is steered into a replica node held at VCM, so no
source ever turns off. When UP and DN overlap, as they do in lock, the DAC and
reference noise and the switch charge are common to both virtual grounds and
cancel in the differential output.

The DAC unit array, with the eight units of the reference leg that sets its
bias, is drawn common-centroid in KLayout from the kit's PCells, and every
pump bench simulates it from its extracted netlist.

swale_ctrl, in SystemVerilog on the kit's 1.2 V cells, registers the code and
both trims in the reference clock domain, clamps codes below 8 to 8 and
applies a new code only between pump pulses. A Python model fitted to block
runs at each corner gives the trim codes, the current error at every code,
the INL of each sign-off sample from its bit currents and the mirror's gain
over the total current, the in-band phase noise against N and the fractional
spur.

```
 core: code_in, fstrim_in, baltrim_in --> swale_ctrl (1.2 V, ref clock; up, dn) --> level shifters --> static pins
 iref --> swale_bias --> bias currents, VCM = VDD/2
             |
             v                                     +-- swale_lf: R1 C1 C2 outn->vgp, outp->vgn; C3 vgp-vgn --+
 code[7:0] --> swale_dac_ref --> swale_dac_array --> swale_steer == vgp/vgn ==> swale_ota ==> outp/outn --> VCO
 fstrim[3:0] -'                      idac           ^    ^    | rep                ^ cmc
                              up, dn, baltrim ------'    |    '--> swale_repbuf   swale_cmfb (output CM)
                                                         '----- nctl <-- swale_cmfb (input CM servo)
```

## Results

The figures below come from a clean-clone run of `.ci/run` on commit
faaf552, with an empty HOME and ../shared beside the clone. Earlier runs of
commits f6c3948 and 8e39886, whose circuits, benches and tests are the same,
gave the same figures in every printed digit, and the commits after faaf552
change only this README. The run calls
`signoff run` on signoff/swale_dac_array.toml and on
signoff/swale_pump.toml, and both ended SIGNOFF PASS. Every pump bench
simulates the drawn DAC unit array from its extracted netlist (capacitance
only) and the other blocks that it contains from their schematics. The corners are tt
(3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C) and ff_hot (ff, 3.6 V, 85 C), with
fixed-seed mismatch samples where a row has them, and the worst value over
corners and samples is given. model_fs compares the model (swale/model.py)
with the transistors; the logic rows come from Icarus and from the stock
OpenROAD flow.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fs_trimmed, full scale as shipped (both trims set, mean of UP and DN held alone) against 318.75 uA | +-3 % | -0.71 % | ss_cold sample 4, 5 samples a corner | met |
| fs_trimmed_dac, DAC alone, drawn and extracted array | +-3 % | +0.49 % | ff_hot sample 2, 5 samples a corner | met |
| inl, untrimmed endpoint INL, codes 8 to 255, from the bit currents and the mirror's gain through the model | 1.5 LSB | 0.27 LSB | tt sample 1, 10 samples | met |
| balance_255, net charge per cycle at code 255 | 1 % | 0.34 % | ss_cold sample 3, 5 samples a corner | met |
| balance_8, net charge per cycle at code 8 | 3 % | 0.93 % | ss_cold sample 4, 5 samples a corner | met |
| pulse_up_8 / pulse_dn_8, 5 ns pulse against the DC code-8 current | +-5 % | -1.85 % / -1.85 % | ss_cold | met |
| ota_phase_margin, OTA in its integrator loop | 60 deg | 85.7 deg | ss_cold | met |
| ota_dc_gain | 60 dB | 69.6 dB | ss_cold | met |
| noise, i_d at 1 MHz, code 255, both switches on (.noise estimate) | 15 pA/rtHz | 4.34 pA/rtHz | ff_hot | met |
| power, whole circuit at code 255 | 11 mW | 8.97 mW | tt | met |
| model_fs, model against transistors, shipped full scale | +-2 % | -0.012 % | ff_hot | met |
| transfer_typical, whole circuit, 8 UP pulses at code 128 | +-5 % | -0.87 % | tt | met |
| gain_flatness, codes 32 to 255 | 3 % | 0.60 % | ff_hot | met |
| ota_stability, cmfb_stability, servo_stability, replica_stability | 45 deg | 84.3, 62.1, 74.6, 77.3 deg | ff_hot | met |
| startup, common modes within 50 mV after the supply ramp (nominal die) | 20 us | 1.58 us | ss_cold | met |
| logic_bench / logic_reset, failures and unknown outputs in Icarus | 0 / 0 | 0 / 0 | | met |
| logic_setup_slow / logic_hold_slow, 5 % derate | 0 ns | 2.04 / 0.37 ns | slow | met |
| logic_setup_fast / logic_hold_fast, 5 % derate | 0 ns | 2.55 / 0.095 ns | fast | met |
| logic_route, violations after detailed routing | 0 | 0 | | met |
| noise_stretch (stretch) | 10 pA/rtHz | 4.34 pA/rtHz | ff_hot | met |
| output_cm_stretch (stretch) | +-30 mV | +10.3 mV | ff_hot | met |

The project adds rows of its own, from the design reviews. They are listed
in the table below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fs_trimmed_ss_hot | +-3 % | -0.65 % | ss, 3.0 V, 85 C, 5 samples (in the ss_cold runs) | met |
| balance_255_ss_hot / balance_8_ss_hot | 1 % / 3 % | 0.28 % / 0.65 % | ss, 3.0 V, 85 C, 5 samples (in the ss_cold runs) | met |
| pulse8_abs_up, code-8 pulse after trim against 10 uA x 5 ns, 200 ps edges, virtual grounds held on one node in place of the OTA and loop filter | +-5 % | +3.44 % | ff_hot sample 4, 5 samples a corner | met |
| pulse8_abs_dn, the same for a DN pulse | +-5 % | -2.85 % | ss_cold sample 1, 5 samples a corner | met |
| servo_margin_8, nctl against rep at code 8 | 100 mV | 1.93 mV | ff_hot sample 5, 5 samples a corner | met |
| servo_margin_8_ss_hot, the same at ss, 3.0 V, 85 C | 100 mV | 1.47 mV | sample 5 of the ss_cold runs | met |
| windup_recovery_8, 20 us of UP at code 8, then DN | 30 us | 18.6 us | ff_hot | met |
| rep_offset_255, REP against VCM in a 10 MHz train at code 255 | 10 mV | 0.23 mV | ss_cold | met |
| replica_op_settled, node drift after each replica_loop operating point | 100 uV | 0.002 uV | ff_hot | met |
| startup_mismatch, start-up of two mismatch samples a corner | 20 us | 1.64 us | ss_cold sample 2 | met |
| fs_trimmed_dac_nominal, DAC alone, nominal die (array configuration) | +-3 % | -0.32 % | tt | met |

The full code sweep of the DAC (`make inl-sweep`, outside CI, on the sources
of commit a85d02c) checks the inl row's model on the same ten samples. Its
rows are in sweeps/swale_pump_sweeps.toml. It has not been run again on the
present steering cell.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| inl_sweep, untrimmed endpoint INL from the sweep of every code | 1.5 LSB | 0.28 LSB | tt sample 1 of 10 | met |
| inl_superposition, largest difference between the swept INL and the model's | 0.15 LSB | 0.013 LSB | tt sample 2, code 126 | met |

Four planted faults are caught in that run: the swapped steering gates by
rep_offset_255, a switch gate of one bit-5 unit drawn onto the b6 line by
LVS of the array, the base leg of the full-scale trim drawn 36 um wide in
place of 46 um by fs_trimmed_dac_nominal, and the logic's clamp at 7 by
logic_bench. signoff/pending lists nothing.

Every row of the crossing corners (`make crossings`, datasheet section 8) is
met as well, on the sources of commit b6ad32e, with start-up run again on
f6c3948.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3
with the packages of `requirements.txt`, and `signoff`, the project's sign-off
command (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make setup run` | installs the Python packages, draws the DAC unit array and simulates the whole circuit at typical (the loop_gain bench at tt) |
| `make setup test` | installs the Python packages, runs the pytest tests, draws the array, then `signoff run` on signoff/swale_dac_array.toml and signoff/swale_pump.toml |
| `make layout` | draws the DAC unit array into build/layout/swale_dac_array.gds with KLayout |
| `make crossings` | runs the trim bench and each block's shortest bench at the crossing corners outside CI (datasheet section 8), the nominal die and two samples each; 208 runs, 106 CPU-minutes, 14 minutes with 8 jobs on 8 cores |
| `make inl-sweep` | sweeps every code of the DAC on the ten inl samples outside CI, prints the swept INL against the model for each sample and redraws the INL plot, also when a row misses; 5 to 7 CPU-minutes a sample, about 20 minutes with 3 jobs |
| `make plots` | redraws the datasheet plots (loop_gain at tt, the layout, and the model's plots from five samples at ff_hot) |

`.ci/run` installs what it uses and calls `make test`. It also needs KLayout
(`klayout`) for the layout and the kit's PCells, Icarus Verilog (`iverilog`,
`vvp`) for the logic's testbenches, and Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow.

The sign-off budget is a ratio, because hosts differ in speed by two times
or more: the user time of `time bash .ci/run` over the figure that
`../shared/tools/yardstick` prints (the user time of a fixed ngspice run,
fastest of five), taken right before and right after the run on the same
idle machine, the smaller one counting. The limit is 550. The runs below
were made from a clean clone with an empty HOME, ../shared beside the clone
and nothing else on the 8-core machine.

| Figure | Run of f6c3948 | Run of 8e39886 | Run of faaf552 (final) |
|---|---|---|---|
| wall time | 11 min 10 s | 10 min 11 s | 10 min 32 s |
| user time | 77.8 CPU-minutes (4665 s) | 69.9 CPU-minutes (4193 s) | 72.5 CPU-minutes (4350 s) |
| yardstick before / after | 10.27 s / 9.86 s | 11.23 s / 9.84 s | 10.15 s / 9.81 s |
| spread of the five yardstick runs before / after | 10.27 s to 12.12 s / 9.86 s to 10.83 s | 11.23 s to 14.12 s / 9.84 s to 10.91 s | 10.15 s to 11.09 s / 9.81 s to 11.10 s |
| ratio | 473 | 426 | 443 |

Earlier runs of the former circuit read between 483 and 543 on the same
host (design notes 6.8), with a spread of about 12 % from the host alone.
The three runs differ by up to 10 % in CPU time on the same benches,
which is the host's own spread. On a machine with two cores a run of 70 to 78
CPU-minutes takes about 35 to 40 minutes. The time of each bench below,
from the run of faaf552, was read from its run
folders by `scripts/bench_times.py`, with eight runs sharing eight cores,
so it is wall time per run, close to its CPU time. The faults, DRC, LVS,
extraction and pytest take the rest.

| Bench | Runs | Time per run | Total |
|---|---|---|---|
| trim (the ss_cold runs also at 85 C) | 15 | 1.5 to 3.4 min | 34.5 min |
| model | 3 | 1.8 to 3.1 min | 7.5 min |
| loop_gain | 3 | 1.7 to 1.9 min | 5.2 min |
| dac_fs (array configuration, with its nominal row) | 16 | 0.1 to 0.4 min | 4.3 min |
| startup (nominal and two samples a corner) | 9 | 0.4 to 0.5 min | 4.1 min |
| dac_inl | 10 | 0.3 to 0.4 min | 3.5 min |
| replica_loop | 3 | 0.6 to 1.3 min | 2.6 min |
| pulse8 | 3 | 0.6 to 0.7 min | 2.0 min |
| windup | 3 | 0.6 to 0.7 min | 2.0 min |
| rep_train | 3 | 0.4 min | 1.3 min |
| ota_loop, servo_loop, noise, cmfb_loop | 3 each | 0.4 min at most | 2.2 min |
| ctrl_flow, ctrl_bench | 1 each | 0.8 min, under 1 s | 0.8 min |
| power | 1 | 0.6 min | 0.6 min |

The replica_loop run at tt is the longest of its three, because its cold
start falls back and the point is walked down from 85 C (design notes 1.25).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file; `swale_dac_array.spice` is generated by `scripts/gen_dac_array.py` |
| layout/ | the KLayout script that draws the DAC unit array |
| benches/ | ngspice decks of the benches, with shared includes |
| swale/ | the model (model.py), the ngspice runner (ngspice.py) and the measurement code of the command benches and posts (full-scale search, trim bench, INL, replica loop and node drift, model bench, logic bench and flow) |
| signoff/ | the sign-off configurations of the pump and the drawn array, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners that `make crossings` runs |
| sweeps/ | the configuration of the full code sweep that `make inl-sweep` runs |
| rtl/ | swale_ctrl, the control logic in SystemVerilog |
| tb/ | the Icarus testbenches of swale_ctrl |
| flow/ | the OpenROAD flow settings and constraints of swale_ctrl |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review and design notes |
