# ------------------------------------------------------------------------------
# balance.py  UP/DN balance trim search and net-charge measurement
# ------------------------------------------------------------------------------
"""Finds baltrim at code 255, 3.3 V and 27 C on one mismatch sample, then
measures the net differential charge per cycle at codes 255 and 8 at the
corner, with equal 5 ns UP and DN pulses.

The trim is first estimated from two operating points with UP and DN both
held on, which give the net current of an overlap without its edge charge,
and is then checked and corrected with pulse trains."""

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

TRAIN = """tran 0.5n {stop}n
let id = (i(vmp) - i(vmn))/2
meas tran net integ id from=215n to=315n
meas tran nctl_v find v(nctl) at=315n
meas tran rep_v find v(rep) at=315n
print net nctl_v rep_v
{single}"""

HELD = """* UP and DN both held on
vupin upin 0 {vdd}
vdnin dnin 0 {vdd}"""

OVERLAP = """op
let id_overlap = (i(vmp) - i(vmn))/2
print id_overlap
"""


SINGLE = """meas tran qup integ id from=395n to=495n
meas tran qdn integ id from=495n to=595n
print qup qdn
"""


def edges(starts, vdd):
    """PWL points of 5 ns pulses (200 ps edges, 50 % width 5 ns) from these start times in ns."""
    points = []
    for start in starts:
        points += [f"{start}n 0", f"{start + 0.2:.1f}n {vdd}", f"{start + 5.0:.1f}n {vdd}", f"{start + 5.2:.1f}n 0"]
    return " ".join(points)


def deck(settings, name, code, baltrim, fstrim, vdd, temp, drive, control):
    return DECK.format(
        name=name, header=settings["header"], netlist=settings["netlist"], root=settings["root"],
        temp=temp, vdd=vdd, iref=settings["iref"], code=code, fstrim=fstrim, baltrim=baltrim,
        drive=drive, control=control)


def simulate(settings, name, code, baltrim, fstrim, vdd, temp, single=False):
    """Net charge of one cycle, and the single UP and DN pulse charges when asked."""
    pairs = [20, 120, 220]
    up = pairs + ([400] if single else [])
    dn = pairs + ([500] if single else [])
    drive = PULSES.format(pulses_up=edges(up, vdd), pulses_dn=edges(dn, vdd))
    control = TRAIN.format(stop=600 if single else 320, single=SINGLE if single else "")
    return ngspice.run(deck(settings, name, code, baltrim, fstrim, vdd, temp, drive, control),
                       settings["folder"], name)


def overlap_share(settings, baltrim, fstrim):
    """Net share of a 5 ns overlap at code 255, 3.3 V and 27 C, from the held operating point."""
    name = f"held{baltrim}"
    text = deck(settings, name, 255, baltrim, fstrim, TRIM_VDD, TRIM_TEMP, HELD.format(vdd=TRIM_VDD), OVERLAP)
    values = ngspice.run(text, settings["folder"], name)
    return share_pct(values["id_overlap"] * WIDTH, 255)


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


def refine(trim, share, slope):
    """The code that the slope says brings the checked share nearest to zero."""
    wanted = trim - round(share / slope)
    return min(max(wanted, TRIM_CODES[0]), TRIM_CODES[-1])


def settings_from(environment):
    corner = ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IREF")
    settings = ngspice.signoff_settings(environment, "balance", corner)
    settings.update(vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]),
                    iref=float(environment["SIGNOFF_IREF"]))
    return settings


def main():
    settings = settings_from(os.environ)

    # full-scale trim, as production sets it
    fstrim = fs_trim.find_code(settings)

    # balance trim at code 255, 3.3 V and 27 C
    held = {trim: overlap_share(settings, trim, fstrim) for trim in (TRIM_LOW, TRIM_HIGH)}
    trim, slope = pick_trim(held[TRIM_LOW], held[TRIM_HIGH])
    checked = {trim: simulate(settings, f"check{trim}", 255, trim, fstrim, TRIM_VDD, TRIM_TEMP)}
    shares = {trim: share_pct(checked[trim]["net"], 255)}
    better = refine(trim, shares[trim], slope)
    if better != trim and better not in shares:
        checked[better] = simulate(settings, f"check{better}", 255, better, fstrim, TRIM_VDD, TRIM_TEMP)
        shares[better] = share_pct(checked[better]["net"], 255)
    trim = min((trim, better), key=lambda code: abs(shares[code]))

    # the corner; at 3.3 V and 27 C the check train of the chosen code is that run
    if (settings["vdd"], settings["temp"]) == (TRIM_VDD, TRIM_TEMP):
        full = checked[trim]
    else:
        full = simulate(settings, "corner255", 255, trim, fstrim, settings["vdd"], settings["temp"])
    low = simulate(settings, "corner8", 8, trim, fstrim, settings["vdd"], settings["temp"], single=True)
    charge8 = 8 * UNIT * WIDTH
    print(f"baltrim = {trim}")
    print(f"fstrim = {fstrim}")
    print(f"trim_slope_pct = {slope:.6g}")
    print(f"net255_pct = {abs(share_pct(full['net'], 255)):.6g}")
    print(f"net8_pct = {abs(share_pct(low['net'], 8)):.6g}")
    print(f"up8_abs_pct = {(low['qup'] / charge8 - 1) * 100:.6g}")
    print(f"dn8_abs_pct = {(-low['qdn'] / charge8 - 1) * 100:.6g}")
    print(f"servo255_mv = {abs(full['nctl_v'] - full['rep_v']) * 1e3:.6g}")
    print(f"servo8_mv = {abs(low['nctl_v'] - low['rep_v']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
