# ------------------------------------------------------------------------------
# dac_fs.py  trimmed full-scale current of the DAC alone
# ------------------------------------------------------------------------------

import os
import sys

from swale import fs_trim, ngspice

CURRENT = "i(vlevel)"

# Drop from vdd to idac in the pump at code 255 after the trim: the P mirror
# input's diode, cascode and degeneration. Means of samples 1 and 2 of
# fs_trim, which prints idac_drop_trim_v at 3.3 V and 27 C and idac_drop_v at
# the corner.
DROPS = {
    #            trim    corner
    "tt":       (1.256,  1.256),
    "ss_cold":  (1.348,  1.374),
    "ff_hot":   (1.165,  1.136),
}

RULE = fs_trim.RULE

# ==============================================================================
# Deck
# ==============================================================================

BENCH = """\
{rule}
* Supply and reference
{rule}
vsup  vdd  0    {trim_vdd}
iiref vdd  iref {{iref}}
cref  iref 0    1p

{rule}
* DAC at code 255
{rule}
xdac  iref code0 code1 code2 code3 code4 code5 code6 code7
+     fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac

* idac held below vdd by the drop of the P mirror input it feeds in the pump
vlevel vdd idac {drop}

{rule}
* Static pins through 1 kohm
{rule}
{code_pins}

{rule}
* Trim bits
{rule}
{trim_bits}
"""


def drops(corner):
    """The mirror input's drop at the trim conditions and at the corner."""
    if corner not in DROPS:
        raise SystemExit(f"dac_fs: no mirror input level is known for corner {corner}")
    return DROPS[corner]


def deck(settings, control):
    bench = BENCH.format(rule=RULE, trim_vdd=fs_trim.TRIM_VDD, drop=settings["drops"][0],
                         code_pins=fs_trim.code_pins(), trim_bits=fs_trim.trim_bits())
    return "\n".join([
        "dac_fs  full-scale trim of the DAC alone, output at the pump mirror's input level",
        f'.include "{settings["header"]}"',
        f'.include "{settings["netlist"]}"',
        f'.include "{settings["root"]}/circuits/swale_dac_ref.spice"',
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


def at_trim_condition(settings):
    """True where the corner's supply, temperature and idac level are those of the search."""
    return (settings["temp"], settings["vdd"], settings["drops"][1]) == (
        fs_trim.TRIM_TEMP, fs_trim.TRIM_VDD, settings["drops"][0])


def control_text(settings):
    """The trim search at 3.3 V and 27 C, then the corner with idac at the corner's level."""
    if at_trim_condition(settings):
        return fs_trim.search_text(CURRENT)
    return "\n".join([
        fs_trim.search_text(CURRENT),
        f"alter vlevel dc={settings['drops'][1]}",
        fs_trim.corner_text(settings, CURRENT),
    ])


# ==============================================================================
# Runs
# ==============================================================================

def trim_and_measure(settings):
    """Search and corner in one process, so that the sample is kept.

    Where the corner is the condition of the search (tt), its untrimmed and trimmed points are
    the nominal and chosen points of the search, which are not solved again."""
    values = ngspice.run(deck(settings, control_text(settings)), settings["folder"], "dac_fs")
    values["fstrim"] = fs_trim.check_code(values["fstrim"])
    if at_trim_condition(settings):
        values |= {"ifs_untrimmed_ua": values["ifs_nominal_ua"], "ifs_ua": values["ifs_trim_ua"],
                   "error_pct": 100 * (values["ifs_trim_ua"] * 1e-6 / fs_trim.TARGET - 1),
                   "idac_drop_v": values["idac_drop_trim_v"]}
    return values


def settings_from(environment):
    corner = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    settings = ngspice.signoff_settings(environment, "dac_fs", corner)
    settings.update(vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]),
                    drops=drops(environment["SIGNOFF_CORNER"]))
    return settings


def main():
    settings = settings_from(os.environ)
    try:
        values = trim_and_measure(settings)
        lines = [f"error_pct = {values['error_pct']:.6g}",
                 f"ifs_ua = {values['ifs_ua']:.6g}",
                 f"fstrim = {values['fstrim']}",
                 f"ifs_untrimmed_ua = {values['ifs_untrimmed_ua']:.6g}",
                 f"idac_drop_v = {values['idac_drop_v']:.6g}"]
    except (ngspice.SimulationError, KeyError) as error:
        sys.exit(f"dac_fs: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
