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

```
 iref --> swale_bias --> bias currents, VCM = VDD/2
             |
             v                                     +-- swale_lf: R1 C1 C2 outn->vgp, outp->vgn; C3 vgp-vgn --+
 code[7:0] --> swale_dac_ref --> swale_dac_array --> swale_steer == vgp/vgn ==> swale_ota ==> outp/outn --> VCO
 fstrim[3:0] -'                      idac           ^    ^    | rep                ^ cmc
                              up, dn, baltrim ------'    |    '--> swale_repbuf   swale_cmfb (output CM)
                                                         '----- nctl <-- swale_cmfb (input CM servo)
```

## Results

The figures below come from one `signoff run signoff/swale_pump.toml` on a
clean clone (`.ci/run`), on the schematic netlists (no layout is drawn yet),
over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C) and ff_hot
(ff, 3.6 V, 85 C), with fixed-seed mismatch samples where a row has them. The
worst value over corners and samples is given. The verdict was SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fs_trimmed, trimmed full scale against 318.75 uA | +-3 % | +0.55 % | tt, 5 samples a corner | met |
| inl, untrimmed endpoint INL, codes 8 to 255 | 1.5 LSB | 0.33 LSB | tt, 10 samples | met |
| balance_255, net charge per cycle at code 255 | 1 % | 0.11 % | ss_cold, 5 samples a corner | met |
| balance_8, net charge per cycle at code 8 | 3 % | 1.30 % | ss_cold, 5 samples a corner | met |
| pulse_up_8 / pulse_dn_8, 5 ns pulse against the DC code-8 current | +-5 % | +2.91 % / +2.84 % | ff_hot | met |
| ota_phase_margin, OTA in its integrator loop | 60 deg | 85.7 deg | ss_cold | met |
| ota_dc_gain | 60 dB | 70.2 dB | ss_cold | met |
| noise, i_d at 1 MHz, code 255, both switches on (.noise estimate) | 15 pA/rtHz | 4.34 pA/rtHz | ff_hot | met |
| power, whole circuit at code 255 | 11 mW | 8.43 mW | tt | met |
| transfer_typical, whole circuit, 8 UP pulses at code 128 | +-5 % | -1.46 % | tt | met |
| gain_flatness, codes 32 to 255 | 3 % | 0.91 % | ff_hot | met |
| ota_stability, cmfb_stability, servo_stability, replica_stability | 45 deg | 84.2, 76.2, 74.7, 66.8 deg | ff_hot | met |
| startup, common modes within 50 mV after the supply ramp | 20 us | 1.81 us | ff_hot | met |
| model_fs, model against transistors | +-2 % | | | not built (pending) |
| noise_stretch (stretch) | 10 pA/rtHz | 4.34 pA/rtHz | ff_hot | met |
| output_cm_stretch (stretch) | +-30 mV | +23.1 mV | ff_hot | met |

The project adds rows of its own, from the design review. They are listed in
the table below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fs_trimmed_ss_hot | +-3 % | -0.59 % | ss, 3.0 V, 85 C, 5 samples | met |
| balance_255_ss_hot / balance_8_ss_hot | 1 % / 3 % | 0.12 % / 0.87 % | ss, 3.0 V, 85 C, 5 samples | met |
| pulse8_abs_up, code-8 pulse after trim against 10 uA x 5 ns | +-5 % | +4.59 % | ff_hot, 5 samples a corner | met |
| pulse8_abs_dn | +-5 % | +5.38 % | ff_hot sample 3 | missed (pending) |
| servo_margin_8, nctl against rep at code 8 | 100 mV | 76.8 mV | ss_cold, 5 samples a corner | met |
| windup_recovery_8, 20 us of UP at code 8, then DN | 30 us | 18.5 us | tt | met |

Still missing are the model, the drawn and extracted DAC array, the control
logic and three planted faults. They stand in `signoff/pending` with the one
missed row.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3
with the packages of `requirements.txt`, and `signoff`, the project's sign-off
command (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make setup run` | installs the Python packages and simulates the whole circuit at typical (the loop_gain bench at tt) |
| `make setup test` | installs the Python packages, runs the pytest tests, then `signoff run signoff/swale_pump.toml` |
| `make plots` | redraws the datasheet plots (loop_gain at tt, and the INL of the last sign-off run) |

`.ci/run` installs what it uses and calls `make test`.

The CPU time of each bench was taken from the run folders of the same run,
on one thread per run. The whole `signoff run` took 35 minutes on 8 cores.

| Bench | Runs | CPU time per run |
|---|---|---|
| dac_inl | 10 | 12 min |
| balance | 20 | 3 to 5 min |
| loop_gain | 3 | 5 min |
| startup | 3 | 2.5 min |
| fs_trim | 20 | 0.6 to 1.7 min |
| windup | 3 | 1.3 min |
| pulse8, power, replica_loop | 3, 1, 3 | under 3 min |
| noise, servo_loop, ota_loop, cmfb_loop | 3 each | under 0.5 min |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file; `swale_dac_array.spice` is generated by `scripts/gen_dac_array.py` |
| benches/ | ngspice decks of the benches, with shared includes |
| swale/ | measurement code of the command benches and posts (trim searches, INL) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review and design notes |
