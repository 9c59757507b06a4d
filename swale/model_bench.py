# ------------------------------------------------------------------------------
# model_bench.py  block runs that feed the model, and its check
# ------------------------------------------------------------------------------
"""Fits the model to one corner and sample and compares its trimmed
full-scale current with the transistors'.

One deck steps the pump's static pins through a table in a .dc sweep, at the
trim condition (3.3 V, 27 C) and at the corner where that differs: code 255, code
255 with each bit cleared, the gain codes of the model, DN alone at code 255,
UP and DN held on together at two balance codes,
and last every trim leg switched on, where the drain currents of the base and
the legs are read. The .noise run of the noise bench gives the pump noise.
The transistors' shipped full scale comes from the trims and the held
currents of the trim bench, run on the same sample."""

import json
import os
import sys

import numpy as np

from swale import fs_trim, model, ngspice, noise, trim

TRIM_VDD, TRIM_TEMP = fs_trim.TRIM_VDD, fs_trim.TRIM_TEMP
BALANCE_CODES = (4, 12)
FULL = 255

LEG_CURRENTS = [f"@n.xdac.xref.{device}.nsg13_hv_nmos[ids]" for device in ("xnbase", "xnt0", "xnt1", "xnt2", "xnt3")]

PINS = ([f"code{bit}" for bit in range(8)] + [f"fstrim{bit}" for bit in range(4)]
        + [f"baltrim{bit}" for bit in range(4)] + ["up", "dn"])


# ==============================================================================
# Table of pin states
# ==============================================================================

def table():
    """Rows of (label, code, fstrim, baltrim, up, dn) in sweep order."""
    rows = [("full", FULL, 8, 8, 1, 0)]
    rows += [(f"bit{bit}", FULL - (1 << bit), 8, 8, 1, 0) for bit in range(8)]
    rows += [(f"code{code}", code, 8, 8, 1, 0) for code in model.GAIN_CODES]
    rows += [("down", FULL, 8, 8, 0, 1)]
    rows += [(f"held{trim}", FULL, 8, trim, 1, 1) for trim in BALANCE_CODES]
    rows += [("legs", FULL, 15, 8, 1, 0)]
    return rows


def pin_level(row, pin):
    _, code, fstrim, baltrim, up, dn = row
    if pin.startswith("code"):
        return code >> int(pin[4:]) & 1
    if pin.startswith("fstrim"):
        return fstrim >> int(pin[6:]) & 1
    if pin.startswith("baltrim"):
        return baltrim >> int(pin[7:]) & 1
    return {"up": up, "dn": dn}[pin]


def nominal_current(row, iref):
    """The DAC output that the row asks for, which sets the level of the idac tie."""
    _, code, fstrim, _, _, _ = row
    return model.LSB * code * (fs_trim.FIRST_RATIO + fs_trim.STEP_RATIO * fstrim) * iref / 10e-6


def steps(rows, value, jump=0):
    """pwl points of a value over the sweep: the last row's at hold, this row's at change and free.

    Between hold and change the value ramps, or with jump it holds until that far ahead of the
    change point."""
    points = []
    for index, row in enumerate(rows):
        before = value(rows[index - 1] if index else row)
        points.append((3 * index, before))
        if jump:
            points.append((3 * index + 1 - jump, before))
        points += [(3 * index + 1, value(row)), (3 * index + 2, value(row))]
    return ", ".join(f"{x:g}, {y:.9g}" for x, y in points)


# ==============================================================================
# Deck
# ==============================================================================

RULE = "* " + "-" * 78

DECK = """model bench  pin table through the pump sources
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/swale_dac.spice"
.options klu

{pump_stage}
{rule}
* Pins from the table, through 1 kohm
{rule}
vstep step 0 0
{pins}

{rule}
* Tie of idac at hold and change
{rule}
* As in dac_inl, idac is held through 1 milliohm to a replica steer's level
* while switches flip, and the free point of each row is the one measured.
* The tie must be a flat function of v(step): written as a pwl it sent every
* point into gmin stepping.
.func step_phase(n) {{n - 3*floor((n + 0.5)/3)}}
btie  idac 0 i=1e3*(step_phase(v(step)) < 1.5)*v(idac, idacr)
brep  idacr 0 i=pwl(v(step), {replica})
irib  vdd   ibr {{iref}}
vrvg  vgr   0   {{vdd/2}}
xrep_steer idacr vdd 0 0 0 0 vdd vgr vgr vgr vgr ibr vdd 0 swale_steer

* Each trim step moves the reference loop of the DAC and sends the sweep into
* gmin stepping for several seconds, so the trim changes once, in the last row.
.save all {legs}

.control
{short_gmin_steps}
{sweeps}let rows = {rows}
print rows
.endc
.end
"""

# At ss, 27 C, a code bit that turns on between two points of the sweep sends
# the point into gmin stepping, about 13 s each. The model bench therefore
# sweeps in eighths, with the code pins ramped from hold to change and the
# other pins switched on the last eighth, because UP, DN and the trims fall
# back when ramped.
SUB_STEPS = 8

SWEEP = """option temp={temp}
alter vsup dc={vdd}
dc vstep 0 {last} {step}
let id = (i(vmp) - i(vmn))/2
wrdata {file} id {legs}
"""


def deck(settings, rows, sweeps, sub_steps=1):
    """The pin table swept once for each (temperature, supply, file) of sweeps, in sub_steps a point."""
    pins = []
    for pin in PINS:
        jump = 0 if pin.startswith("code") or sub_steps == 1 else 1 / sub_steps
        levels = steps(rows, lambda row, pin=pin: pin_level(row, pin), jump)
        pins.append(f"b{pin} {pin}s 0 v=v(vdd)*pwl(v(step), {levels})")
        pins.append(f"r{pin} {pin}s {pin} 1k")
    return DECK.format(
        rule=RULE, header=settings["header"], netlist=settings["netlist"], root=settings["root"],
        pump_stage=fs_trim.PUMP_STAGE.format(rule=RULE, root=settings["root"], supply="{vdd}"),
        pins="\n".join(pins), replica=steps(rows, lambda row: nominal_current(row, settings["iref"])),
        sweeps="".join(SWEEP.format(temp=temp, vdd=vdd, file=file, last=3 * len(rows) - 1,
                                    step=f"{1 / sub_steps:g}", legs=" ".join(LEG_CURRENTS))
                       for temp, vdd, file in sweeps),
        rows=len(rows), legs=" ".join(LEG_CURRENTS), short_gmin_steps=ngspice.SHORT_GMIN_STEPS)


# ==============================================================================
# Reading the sweeps
# ==============================================================================

def read_sweep(path, rows, sub_steps=1):
    """{label: current} at the free point of every row, from a wrdata file of the sweep."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error
    points = (3 * len(rows) - 1) * sub_steps + 1
    columns = 2 * (1 + len(LEG_CURRENTS))
    if data.shape != (points, columns):
        raise ngspice.SimulationError(f"{path} holds {data.shape} values, not {points} rows of {columns}")
    if not np.allclose(data[:, 0], np.arange(points) / sub_steps) or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path} is not the sweep of the table")
    free = data[::sub_steps][2::3, 1::2]
    return {row[0]: free[index] for index, row in enumerate(rows)}


def block_figures(currents):
    """Bit currents with the gain over the total current, trim base and legs, the DN current and
    the held net shares of one sweep."""
    full = currents["full"][0]
    bits, gain = model.gain_fit(full, [currents[f"bit{bit}"][0] for bit in range(8)], model.GAIN_CODES,
                                [currents[f"code{code}"][0] for code in model.GAIN_CODES])
    base, *legs = (float(value) for value in currents["legs"][1:])
    nets = tuple(float(100 * currents[f"held{trim}"][0] / (FULL * model.LSB)) for trim in BALANCE_CODES)
    return {"full": float(full), "bits": [float(bit) for bit in bits], "gain": [float(value) for value in gain],
            "base": base, "legs": legs, "nets": nets, "down": float(-currents["down"][0])}


# ==============================================================================
# Main
# ==============================================================================

def settings_from(environment):
    return ngspice.corner_settings(environment, "model")


def main():
    settings = settings_from(os.environ)
    folder = settings["folder"]
    rows = table()

    # At 3.3 V and 27 C the corner is the trim condition, so one sweep serves both.
    sweeps = [(TRIM_TEMP, TRIM_VDD, "trim.txt")]
    if (settings["temp"], settings["vdd"]) != (TRIM_TEMP, TRIM_VDD):
        sweeps.append((settings["temp"], settings["vdd"], "corner.txt"))
    try:
        transistors = trim.trim_die(settings)
        transistors |= trim.shipped(settings, transistors["fstrim"], transistors["baltrim"],
                                    nominal_too=False, hot=False, down_at_trim=transistors["ifs_dn_trim_ua"])
        ngspice.run(deck(settings, rows, sweeps, SUB_STEPS), folder, "sweep")
        at_trim = block_figures(read_sweep(folder / "trim.txt", rows, SUB_STEPS))
        corner = block_figures(read_sweep(folder / sweeps[-1][2], rows, SUB_STEPS))
        density = noise.measure(settings)["id_pa"] * 1e-12
        parameters = model.Parameters(
            bits_trim=at_trim["bits"], bits_corner=corner["bits"],
            base_trim=at_trim["base"], legs_trim=at_trim["legs"],
            base_corner=corner["base"], legs_corner=corner["legs"],
            balance_codes=BALANCE_CODES, balance_nets=at_trim["nets"], noise_density=density,
            down_trim=at_trim["down"], down_corner=corner["down"], gain_corner=tuple(corner["gain"]))
        result = model.fit(parameters)
    except (ngspice.SimulationError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")

    record = {"bits_trim": at_trim["bits"], "bits_corner": corner["bits"],
              "base_trim": at_trim["base"], "legs_trim": at_trim["legs"],
              "base_corner": corner["base"], "legs_corner": corner["legs"],
              "balance_codes": list(BALANCE_CODES), "balance_nets": list(at_trim["nets"]), "noise_density": density,
              "down_trim": at_trim["down"], "down_corner": corner["down"], "gain_corner": corner["gain"]}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    error_trimmed = result["error_trimmed_pct"]
    print(f"fstrim_model = {result['fstrim']}")
    print(f"fstrim_transistors = {transistors['fstrim']}")
    print(f"baltrim_transistors = {transistors['baltrim']}")
    print(f"fs_model_ua = {result['full_scale'] * 1e6:.6g}")
    print(f"fs_transistors_ua = {transistors['fs_ua']:.6g}")
    print(f"fs_error_pct = {100 * (result['full_scale'] * 1e6 / transistors['fs_ua'] - 1):.6g}")
    print(f"fs_untrimmed_error_pct = {result['error_untrimmed_pct'][-1]:.6g}")
    print(f"trimmed_error_max_pct = {np.max(np.abs(error_trimmed)):.6g}")
    print(f"inl_lsb = {result['inl_lsb']:.6g}")
    print(f"baltrim_model = {result['baltrim']}")
    print(f"balance_residual_pct = {result['balance_residual_pct']:.6g}")
    print(f"phase_noise_n8_dbc = {result['phase_noise_dbc'][0]:.6g}")
    print(f"phase_noise_n255_dbc = {result['phase_noise_dbc'][-1]:.6g}")
    print(f"spur_dbc = {result['spur_dbc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
