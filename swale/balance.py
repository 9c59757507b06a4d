# ------------------------------------------------------------------------------
# balance.py  UP/DN balance trim search and net-charge measurement
# ------------------------------------------------------------------------------
"""Finds baltrim at code 255, 3.3 V and 27 C on one mismatch sample, then
measures the net differential charge per cycle at codes 255 and 8 at the
corner, with equal 5 ns UP and DN pulses, and at a cold corner also at 85 C.

The trim is interpolated from two operating points with UP and DN both held
on, which give the net current of an overlap without its edge charge, as a
tester would measure it. The edge charge left at code 255 is under 0.2 % of a
pulse, against the 0.25 % that would move the code by one step."""

import os
import sys

from swale import fs_trim, ngspice

UNIT = 1.25e-6
WIDTH = 5e-9
TRIM_LOW, TRIM_HIGH = 4, 12
TRIM_CODES = range(16)
TRIM_VDD, TRIM_TEMP = 3.3, 27.0

DECK = """balance run {name}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/swale_dac.spice"
.options klu
.temp {temp}
.param vdd={vdd} iref={iref} code={code} fstrim={fstrim} baltrim={baltrim}
.include "{root}/benches/pins.inc"
.include "{root}/benches/pump_core.inc"

vdd   vdd 0 {{vdd}}
iiref vdd iref {{iref}}

{drive}
rup   upin up 1k
rdn   dnin dn 1k

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

.control
{control}.endc
.end
"""

PULSES = """* equal UP and DN pulses at 10 MHz; single UP and DN pulses after them
vupin upin 0 pwl(0 0 {pulses_up})
vdnin dnin 0 pwl(0 0 {pulses_dn})"""

# Start times in ns; each charge is read over the 100 ns from 5 ns before its
# pulse. The net charge of the first pair at code 255 is within 0.001 % of a
# pulse of that of the third, so the code-255 train stops after one pair. At
# code 8 the single pulses follow three pairs, because their charge moves by
# up to 0.09 % with the number of pairs before them.
PAIRS_255 = [20]
PAIRS_8   = [20, 120, 220]
SINGLE_UP, SINGLE_DOWN = 400, 500

TRAIN = """tran 0.5n {stop}n
let id = (i(vmp) - i(vmn))/2
meas tran net integ id from={start}n to={end}n
meas tran nctl_v find v(nctl) at={end}n
meas tran rep_v find v(rep) at={end}n
print net nctl_v rep_v
{single}"""

SINGLE = """meas tran qup integ id from={up}n to={down}n
meas tran qdn integ id from={down}n to={stop}n
print qup qdn
"""

HELD = """* UP and DN both held on
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}"""

OVERLAP = """{bits}
op
let id_overlap{trim} = (i(vmp) - i(vmn))/2
print id_overlap{trim}
"""


def edges(starts, vdd):
    """PWL points of 5 ns pulses (200 ps edges, 50 % width 5 ns) from these start times in ns."""
    points = []
    for start in starts:
        points += [f"{start}n 0", f"{start + 0.2:.1f}n {vdd}", f"{start + 5.0:.1f}n {vdd}", f"{start + 5.2:.1f}n 0"]
    return " ".join(points)


def balance_bits(trim, vdd):
    """Control lines that set the balance trim pins of pins.inc to a code."""
    return "\n".join(f"alter vbal{bit} dc={vdd * (trim >> bit & 1):g}" for bit in range(4))


def deck(settings, name, code, baltrim, fstrim, vdd, temp, drive, control):
    return DECK.format(
        name=name, header=settings["header"], netlist=settings["netlist"], root=settings["root"],
        temp=temp, vdd=vdd, iref=settings["iref"], code=code, fstrim=fstrim, baltrim=baltrim,
        drive=drive, control=control)


def corner_train(settings, code, baltrim, fstrim, temp=None):
    """Net charge of the last pair at the corner, or at temp on its supply, and at code 8 the single UP
    and DN pulse charges."""
    vdd = settings["vdd"]
    temp = settings["temp"] if temp is None else temp
    single = code == 8
    pairs = PAIRS_8 if single else PAIRS_255
    up = pairs + ([SINGLE_UP] if single else [])
    dn = pairs + ([SINGLE_DOWN] if single else [])
    drive = PULSES.format(pulses_up=edges(up, vdd), pulses_dn=edges(dn, vdd))
    stop = SINGLE_DOWN + 100 if single else pairs[-1] + 100
    singles = SINGLE.format(up=SINGLE_UP - 5, down=SINGLE_DOWN - 5, stop=SINGLE_DOWN + 95) if single else ""
    control = TRAIN.format(stop=stop, start=pairs[-1] - 5, end=pairs[-1] + 95, single=singles)
    name = f"corner{code}" if temp == settings["temp"] else f"hot{code}"
    return ngspice.run(deck(settings, name, code, baltrim, fstrim, vdd, temp, drive, control), settings["folder"], name)


def overlap_shares(settings, fstrim):
    """Net shares of a 5 ns overlap at code 255, 3.3 V and 27 C, at both interpolation codes."""
    control = ngspice.SHORT_GMIN_STEPS + "\n" + "".join(OVERLAP.format(bits=balance_bits(trim, TRIM_VDD), trim=trim)
                                                        for trim in (TRIM_LOW, TRIM_HIGH))
    # A changed trim or DN turns logic over, and Newton misses the point from
    # the full-scale search's node voltages, so these runs start cold.
    text = deck(settings, "held", 255, TRIM_LOW, fstrim, TRIM_VDD, TRIM_TEMP, HELD.format(vdd=TRIM_VDD), control)
    values = ngspice.run(text, settings["folder"], "held")
    return {trim: share_pct(values[f"id_overlap{trim}"] * WIDTH, 255) for trim in (TRIM_LOW, TRIM_HIGH)}


def share_pct(net, code):
    """Net charge as a share of one pulse's nominal charge at this code."""
    return 100 * net / (code * UNIT * WIDTH)


def pick_trim(share_low, share_high, low=TRIM_LOW, high=TRIM_HIGH):
    """The balance code that interpolates the net share to zero, within 0..15."""
    slope = (share_high - share_low) / (high - low)
    if slope == 0:
        raise ValueError("the balance trim does not move the net charge")
    wanted = low - share_low / slope
    return min(max(round(wanted), TRIM_CODES[0]), TRIM_CODES[-1]), slope


def settings_from(environment):
    return ngspice.corner_settings(environment, "balance")


def main():
    settings = settings_from(os.environ)

    try:
        figures = measure(settings)
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"balance: {error}")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


def measure(settings):
    """Both trims as production sets them, then the trains at the corner."""

    # full-scale trim
    fstrim = fs_trim.find_code(settings)

    # balance trim at code 255, 3.3 V and 27 C
    held = overlap_shares(settings, fstrim)
    trim, slope = pick_trim(held[TRIM_LOW], held[TRIM_HIGH])

    # the corner, and a cold corner's die again at 85 C
    figures = {"baltrim": trim, "fstrim": fstrim, "trim_slope_pct": slope}
    temperatures = [(settings["temp"], "")]
    if settings["temp"] < TRIM_TEMP:
        temperatures.append((fs_trim.HOT, "_hot"))
    for temp, suffix in temperatures:
        figures |= trains(settings, trim, fstrim, temp, suffix)
    return figures


def trains(settings, trim, fstrim, temp, suffix=""):
    """Figures of the code-255 and code-8 trains at one temperature, suffix before each unit."""
    full = corner_train(settings, 255, trim, fstrim, temp)
    low = corner_train(settings, 8, trim, fstrim, temp)
    charge8 = 8 * UNIT * WIDTH
    return {f"net255{suffix}_pct": abs(share_pct(full["net"], 255)),
            f"net8{suffix}_pct": abs(share_pct(low["net"], 8)),
            f"up8_abs{suffix}_pct": (low["qup"] / charge8 - 1) * 100,
            f"dn8_abs{suffix}_pct": (-low["qdn"] / charge8 - 1) * 100,
            f"servo255{suffix}_mv": abs(full["nctl_v"] - full["rep_v"]) * 1e3,
            f"servo8{suffix}_mv": abs(low["nctl_v"] - low["rep_v"]) * 1e3}


if __name__ == "__main__":
    sys.exit(main())
