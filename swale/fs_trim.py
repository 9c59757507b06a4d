# ------------------------------------------------------------------------------
# fs_trim.py  full-scale trim search and trimmed current at the corner
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from swale import ngspice

TARGET = 318.75e-6
NOMINAL = 8
CODES = range(16)
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
FIRST_RATIO, STEP_RATIO = 0.92, 0.01
PUMP_CURRENT = "(i(vmp) - i(vmn))/2"
NODES = "nominal.ic"

RULE = "* " + "-" * 78

# ==============================================================================
# Deck
# ==============================================================================

# Shared with the model bench, whose supply follows the corner
PUMP_STAGE = """\
{rule}
* Supply and reference
{rule}
vsup  vdd  0    {supply}
iiref vdd  iref {{iref}}
cref  iref 0    1p

{rule}
* Pump stage
{rule}
* The virtual grounds sit on the filter's common-mode capacitance and the real
* input servo drives nctl, as in the other pump benches.
.include "{root}/benches/pump_core.inc"
rlota  ib_ota 0 20.5k
rlcmo  ib_cmo 0 82k

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p
"""

BENCH = """\
{pump_stage}
{rule}
* Static pins through 1 kohm
{rule}
{code_pins}
rup    vdd   up       1k
rdn    0     dn       1k
rbal0  0     baltrim0 1k
rbal1  0     baltrim1 1k
rbal2  0     baltrim2 1k
rbal3  vdd   baltrim3 1k

{rule}
* Trim bits
{rule}
{trim_bits}
"""

# The nominal code is simulated first, alone, and its node voltages are handed
# to every later operating point as nodesets. The trim is linear in the code,
# so the code is estimated from the nominal run and only that code and its two
# neighbours are simulated. Each is an operating point rather than a step of a
# transient, because vbn carries the gate area of the whole array and takes
# microseconds to settle.
NOMINAL_POINT = """\
option temp={trim_temp}
alter vsup dc={trim_vdd}
{nominal_bits}
op
let ifs_nominal = {current}
let idac_drop_nominal_v = v(vdd) - v(idac)
print ifs_nominal idac_drop_nominal_v
wrnodev {nodes}
"""

SEARCH = """\
option temp={trim_temp}
alter vsup dc={trim_vdd}
let ifs = {ifs_nominal}
let guess = nint((({first_ratio} + {step_ratio}*{nominal})*{target}/ifs - {first_ratio})/{step_ratio})
if guess < {low}
  let guess = {low}
end
if guess > {high}
  let guess = {high}
end
let miss = abs(ifs - {target})
let drop = {drop_nominal}
set guess = "$&guess"
set best = {nominal}
set best_miss = "$&miss"
set best_ifs = "$&ifs"
set best_drop = "$&drop"
{candidates}
let fstrim = $best
let ifs_trim_ua = $best_ifs*1e6
let idac_drop_trim_v = $best_drop
print fstrim ifs_trim_ua idac_drop_trim_v
"""

# The nominal code is already simulated, so a candidate equal to it is skipped.
CANDIDATE = """\
let candidate = $guess + {offset}
set candidate = "$&candidate"
if candidate <> {nominal}
  {bits}
  op
  let ifs = {current}
  let miss = abs(ifs - {target})
  let drop = v(vdd) - v(idac)
  if miss < $best_miss
    set best = $candidate
    set best_miss = "$&miss"
    set best_ifs = "$&ifs"
    set best_drop = "$&drop"
  end
end
"""

CORNER = """\
option temp={temp}
alter vsup dc={vdd}
{nominal_bits}
op
let ifs_untrimmed_ua = {current}*1e6
print ifs_untrimmed_ua
{trimmed_bits}
op
let ifs_ua = {current}*1e6
let error_pct = 100*(ifs_ua*1e-6/{target} - 1)
let idac_drop_v = v(vdd) - v(idac)
print ifs_ua error_pct idac_drop_v
"""


def trim_bits():
    lines = []
    for bit in range(4):
        level = TRIM_VDD * (NOMINAL >> bit & 1)
        lines += [f"vfsd{bit}  fs{bit}   0 {level:g}", f"rfs{bit}   fs{bit}   fstrim{bit} 1k"]
    return "\n".join(lines)


def code_pins():
    return "\n".join(f"rcode{bit} vdd   code{bit}    1k" for bit in range(8))


def hold_bits(code, vdd):
    """Control lines that hold the trim pins at a code, which may be a shell variable such as $fstrim."""
    lines = []
    for bit in range(4):
        lines.append(f"let level = {vdd}*(floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)}))")
        lines.append(f"alter vfsd{bit} dc=$&level")
    return "\n".join(lines)


def deck(settings, control, nodesets=""):
    pump_stage = PUMP_STAGE.format(rule=RULE, root=settings["root"], supply=TRIM_VDD)
    bench = BENCH.format(rule=RULE, pump_stage=pump_stage, trim_vdd=TRIM_VDD, code_pins=code_pins(),
                         trim_bits=trim_bits())
    return "\n".join([
        "fs_trim  full-scale trim of the DAC through the pump sources",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f'.include "{settings["root"]}/circuits/swale_dac.spice"',
        ".options klu",
        "",
        bench,
        nodesets,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def nominal_text(nodes=NODES, current=PUMP_CURRENT):
    """Control lines of the nominal code at 3.3 V and 27 C, which write every node voltage to nodes."""
    return NOMINAL_POINT.format(trim_temp=TRIM_TEMP, trim_vdd=TRIM_VDD, nominal_bits=hold_bits(NOMINAL, TRIM_VDD),
                                current=current, nodes=nodes)


def search_text(nominal, current=PUMP_CURRENT):
    """Control lines of the search at 3.3 V and 27 C from the figures of the nominal run."""
    candidates = [CANDIDATE.format(offset=offset, target=TARGET, current=current, nominal=NOMINAL,
                                   bits=hold_bits("$candidate", TRIM_VDD).replace("\n", "\n  "))
                  for offset in (-1, 0, 1)]
    return SEARCH.format(trim_temp=TRIM_TEMP, trim_vdd=TRIM_VDD, first_ratio=FIRST_RATIO, step_ratio=STEP_RATIO,
                         nominal=NOMINAL, target=TARGET, ifs_nominal=repr(nominal["ifs_nominal"]),
                         drop_nominal=repr(nominal["idac_drop_nominal_v"]), low=CODES[1], high=CODES[-2],
                         candidates="".join(candidates))


def corner_text(settings, current=PUMP_CURRENT):
    return CORNER.format(temp=settings["temp"], vdd=settings["vdd"], target=TARGET, current=current,
                         nominal_bits=hold_bits(NOMINAL, settings["vdd"]),
                         trimmed_bits=hold_bits("$best", settings["vdd"]))


# ==============================================================================
# Runs
# ==============================================================================

def check_code(value):
    code = round(value)
    if abs(value - code) > 1e-6 or code not in CODES:
        raise ngspice.SimulationError(f"the trim search returned {value}, which is no trim code")
    return code


def nominal_point(settings, make_deck=deck, current=PUMP_CURRENT):
    """The cold run of the nominal code, which leaves its node voltages in the folder for the warm runs."""
    return ngspice.run(make_deck(settings, nominal_text(NODES, current)), settings["folder"], "fs_nominal")


def find_code(settings):
    """The trim code that brings code 255 nearest to 318.75 uA at 3.3 V and 27 C, and the nominal run."""
    nominal = nominal_point(settings)
    nodesets = ngspice.warm_nodesets(settings["folder"] / NODES)
    values = ngspice.run(deck(settings, search_text(nominal), nodesets), settings["folder"], "fs_search")
    return check_code(values["fstrim"]), nominal


def trim_and_measure(settings, make_deck=deck, current=PUMP_CURRENT, before_corner=""):
    """Search at 3.3 V and 27 C, then measure at the corner; every run after the first starts warm."""
    nominal = nominal_point(settings, make_deck, current)
    nodesets = ngspice.warm_nodesets(settings["folder"] / NODES)
    control = search_text(nominal, current) + before_corner + corner_text(settings, current)
    values = ngspice.run(make_deck(settings, control, nodesets), settings["folder"], "fs_trim")
    values["fstrim"] = check_code(values["fstrim"])
    return values


def settings_from(environment):
    settings = ngspice.signoff_settings(environment, "fs_trim", ("SIGNOFF_VDD", "SIGNOFF_TEMP"))
    settings.update(vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]))
    return settings


def main():
    settings = settings_from(os.environ)
    try:
        values = trim_and_measure(settings)
    except (ngspice.SimulationError, KeyError) as error:
        sys.exit(f"fs_trim: {error}")
    print(f"fstrim = {values['fstrim']}")
    print(f"ifs_trim_ua = {values['ifs_trim_ua']:.6g}")
    print(f"ifs_untrimmed_ua = {values['ifs_untrimmed_ua']:.6g}")
    print(f"ifs_ua = {values['ifs_ua']:.6g}")
    print(f"error_pct = {values['error_pct']:.6g}")
    print(f"idac_drop_trim_v = {values['idac_drop_trim_v']:.6g}")
    print(f"idac_drop_v = {values['idac_drop_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
