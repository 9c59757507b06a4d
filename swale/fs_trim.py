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

# The trim is linear in the code, so the code is estimated from the nominal
# run and only that code and its two neighbours are simulated.  Each is an
# operating point rather than a step of a transient, because vbn carries the
# gate area of the whole array and takes microseconds to settle.
SEARCH = """\
{short_gmin_steps}
option temp={trim_temp}
alter vsup dc={trim_vdd}
{nominal_bits}
op
let ifs = {current}
let guess = nint((({first_ratio} + {step_ratio}*{nominal})*{target}/ifs - {first_ratio})/{step_ratio})
if guess < {low}
  let guess = {low}
end
if guess > {high}
  let guess = {high}
end
let miss = abs(ifs - {target})
let drop = v(vdd) - v(idac)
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
let ifs_untrimmed{suffix}_ua = {current}*1e6
print ifs_untrimmed{suffix}_ua
{trimmed_bits}
op
let ifs{suffix}_ua = {current}*1e6
let error{suffix}_pct = 100*(ifs{suffix}_ua*1e-6/{target} - 1)
let idac_drop{suffix}_v = v(vdd) - v(idac)
print ifs{suffix}_ua error{suffix}_pct idac_drop{suffix}_v
"""

# Slow transistors at 85 C and the low supply need the most source headroom,
# and no locked corner has that crossing. A cold corner's run therefore also
# measures its die at 85 C, at the corner's own supply and passives, which
# saves a second trim search on the same die.
HOT = 85.0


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


def deck(settings, control):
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
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def search_text(current=PUMP_CURRENT):
    """Control lines of the search at 3.3 V and 27 C; current is the expression of the full-scale current."""
    candidates = [CANDIDATE.format(offset=offset, target=TARGET, current=current, nominal=NOMINAL,
                                   bits=hold_bits("$candidate", TRIM_VDD).replace("\n", "\n  "))
                  for offset in (-1, 0, 1)]
    return SEARCH.format(short_gmin_steps=ngspice.SHORT_GMIN_STEPS, trim_temp=TRIM_TEMP, trim_vdd=TRIM_VDD,
                         nominal_bits=hold_bits(NOMINAL, TRIM_VDD),
                         first_ratio=FIRST_RATIO, step_ratio=STEP_RATIO, nominal=NOMINAL, target=TARGET,
                         current=current, low=CODES[1], high=CODES[-2], candidates="".join(candidates))


def corner_text(settings, current=PUMP_CURRENT, temp=None, suffix=""):
    """Control lines of the untrimmed and trimmed current at the corner, or at temp on its supply."""
    return CORNER.format(temp=settings["temp"] if temp is None else temp, vdd=settings["vdd"], target=TARGET,
                         current=current, suffix=suffix, nominal_bits=hold_bits(NOMINAL, settings["vdd"]),
                         trimmed_bits=hold_bits("$best", settings["vdd"]))


def hot_text(settings, current=PUMP_CURRENT):
    """The same at 85 C when the corner is a cold one, else nothing."""
    return corner_text(settings, current, HOT, "_hot") if settings["temp"] < TRIM_TEMP else ""


# ==============================================================================
# Runs
# ==============================================================================

def check_code(value):
    code = round(value)
    if abs(value - code) > 1e-6 or code not in CODES:
        raise ngspice.SimulationError(f"the trim search returned {value}, which is no trim code")
    return code


def find_code(settings):
    """The trim code that brings code 255 nearest to 318.75 uA at 3.3 V and 27 C."""
    values = ngspice.run(deck(settings, search_text()), settings["folder"], "fs_search")
    return check_code(values["fstrim"])


def trim_and_measure(settings, after_corner=""):
    """Search at 3.3 V and 27 C, then measure at the corner, in one process so that the sample is kept."""
    control = search_text() + corner_text(settings) + after_corner
    values = ngspice.run(deck(settings, control), settings["folder"], "fs_trim")
    values["fstrim"] = check_code(values["fstrim"])
    return values


def settings_from(environment):
    settings = ngspice.signoff_settings(environment, "fs_trim", ("SIGNOFF_VDD", "SIGNOFF_TEMP"))
    settings.update(vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]))
    return settings


def main():
    settings = settings_from(os.environ)
    suffixes = ("", "_hot") if settings["temp"] < TRIM_TEMP else ("",)
    try:
        values = trim_and_measure(settings, hot_text(settings))
        lines = [f"fstrim = {values['fstrim']}", f"ifs_trim_ua = {values['ifs_trim_ua']:.6g}",
                 f"idac_drop_trim_v = {values['idac_drop_trim_v']:.6g}"]
        for suffix in suffixes:
            for name in (f"ifs_untrimmed{suffix}_ua", f"ifs{suffix}_ua", f"error{suffix}_pct", f"idac_drop{suffix}_v"):
                lines.append(f"{name} = {values[name]:.6g}")
    except (ngspice.SimulationError, KeyError) as error:
        sys.exit(f"fs_trim: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
