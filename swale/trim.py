# ------------------------------------------------------------------------------
# trim.py  production trims of one die, then its trimmed figures
# ------------------------------------------------------------------------------
"""Trims one mismatch sample as production does, both trims at 3.3 V and
27 C: the full-scale trim on the DN current at code 255, which the balance
trim leaves alone, aimed so that the mean of UP and DN comes out right, then
the balance trim interpolated from the net current with UP and DN held on
together at baltrim 4 and 12. The die as shipped is then measured at the
corner, and at a cold corner again at 85 C: the UP and DN currents at code
255, each held alone, and the net charge of trains of equal 5 ns pulses at
codes 255 and 8.

The operating points of the search, the held points and the shipped state
run in decks of their own with short gmin steps. The trains of each
temperature run in one ngspice process, the code-8 train first and then the
code-255 train, with short gmin steps and a step control that the local
truncation error sets."""

import os
import sys

from swale import fs_trim, ngspice

UNIT = 1.25e-6
WIDTH = 5e-9
TRIM_LOW, TRIM_HIGH = 4, 12
TRIM_CODES = range(16)
NOMINAL_BALANCE = 8
TRIM_VDD, TRIM_TEMP = fs_trim.TRIM_VDD, fs_trim.TRIM_TEMP
TARGET = fs_trim.TARGET
FULL = 255

# Slow transistors at 85 C and the low supply need the most source headroom,
# and no locked corner has that crossing, so a cold corner's die is measured
# again at 85 C on the corner's own supply and passives.
HOT = 85.0

UP_CURRENT = "(i(vmp) - i(vmn))/2"
DN_CURRENT = "(i(vmn) - i(vmp))/2"

RULE = fs_trim.RULE

# ==============================================================================
# Deck
# ==============================================================================

OPS_DECK = """trim  {title}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/swale_dac.spice"
.options klu
.temp {temp}

{pump_stage}
{rule}
* Pins through 1 kohm
{rule}
{pins}

vupin upin 0 {up:g}
vdnin dnin 0 {dn:g}
rup   upin up 1k
rdn   dnin dn 1k

.control
{control}.endc
.end
"""

# The trains keep the deck of the former balance bench, pins from pins.inc
# and the OTA and CMFB bias outputs open. Those outputs carry no current that
# the pump sees, but with their loads added the single pulses at code 8 moved
# by up to 0.1 points with the changed matrix order.
TRAIN_DECK = """trim  {title}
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

* equal UP and DN pulses at 10 MHz, then single UP and DN pulses at code 8
vupin upin 0 pwl(0 0 {up})
vdnin dnin 0 pwl(0 0 {dn})
rup   upin up 1k
rdn   dnin dn 1k

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p

* Only what the measures read is kept, which leaves every value the same
.save i(vmp) i(vmn) v(nctl) v(rep)

.control
{control}.endc
.end
"""


def bit_level(value, bit, vdd):
    return vdd * (value >> bit & 1)


def pins(code, fstrim, baltrim, vdd):
    """Sources of the code and both trims at these values, each alterable by name."""
    lines = []
    for bit in range(8):
        lines += [f"vcode{bit} codes{bit} 0 {bit_level(code, bit, vdd):g}", f"rcode{bit} codes{bit} code{bit} 1k"]
    lines.append(fs_trim.trim_bits(fstrim, vdd))
    for bit in range(4):
        lines += [f"vbal{bit}  bals{bit}  0 {bit_level(baltrim, bit, vdd):g}", f"rbal{bit}  bals{bit}  baltrim{bit} 1k"]
    return "\n".join(lines)


def balance_bits(trim, vdd):
    """Control lines that set the balance trim pins to a code."""
    return "\n".join(f"alter vbal{bit} dc={bit_level(trim, bit, vdd):g}" for bit in range(4))


def ops_deck(settings, title, vdd, temp, fstrim, baltrim, up, down, control):
    """Deck of operating points at code 255, every pin alterable by name."""
    pump_stage = fs_trim.PUMP_STAGE.format(rule=RULE, root=settings["root"], supply=vdd)
    return OPS_DECK.format(title=title, header=settings["header"], netlist=settings["netlist"],
                           root=settings["root"], temp=temp, pump_stage=pump_stage, rule=RULE,
                           pins=pins(FULL, fstrim, baltrim, vdd), up=up, dn=down, control=control)


# ==============================================================================
# Trims at 3.3 V and 27 C
# ==============================================================================

# The balance trim leaves DN alone and moves UP, so the search runs on the DN
# current. It aims DN where the mean of the UP and DN currents at the
# nominal codes would be right, because the shipped figure is that mean and
# UP and DN held alone differ by a few tenths of a percent.
UP_NOMINAL_TRIM = """
{short_gmin_steps}
alter vupin dc={vdd:g}
alter vdnin dc=0
op
let ifs_up_nominal_ua = {current}*1e6
print ifs_up_nominal_ua
set up_nominal = "$&ifs_up_nominal_ua"
alter vupin dc=0
alter vdnin dc={vdd:g}
"""

# ifs is the DN current at the nominal codes, in A
AIM = "2*{target}*ifs/($up_nominal*1e-6 + ifs)"

HELD = """
* UP and DN held on together at the searched fstrim; every op opens a new plot
{fstrim_bits}
alter vupin dc={vdd:g}
alter vdnin dc={vdd:g}
{low_bits}
op
let id_held_low = {current}
print id_held_low
{high_bits}
op
let id_held_high = {current}
print id_held_high
"""


def trim_text():
    """Control lines of the full-scale search on the DN current, then the two held points."""
    return UP_NOMINAL_TRIM.format(short_gmin_steps=ngspice.SHORT_GMIN_STEPS, vdd=TRIM_VDD,
                                  current=UP_CURRENT) + fs_trim.search_text(
        DN_CURRENT, AIM.format(target=TARGET)) + HELD.format(
        fstrim_bits=fs_trim.hold_bits("$best", TRIM_VDD), vdd=TRIM_VDD, current=UP_CURRENT,
        low_bits=balance_bits(TRIM_LOW, TRIM_VDD), high_bits=balance_bits(TRIM_HIGH, TRIM_VDD))


def share_pct(net, code):
    """Net charge as a share of one pulse's nominal charge at this code."""
    return 100 * net / (code * UNIT * WIDTH)


def pick_trim(share_low, share_high, low=TRIM_LOW, high=TRIM_HIGH):
    """(baltrim, slope in % a step) that interpolates the net share to zero, within 0..15."""
    slope = (share_high - share_low) / (high - low)
    if slope == 0:
        raise ValueError("the balance trim does not move the net charge")
    wanted = low - share_low / slope
    return min(max(round(wanted), TRIM_CODES[0]), TRIM_CODES[-1]), slope


def trim_die(settings):
    """Both trims of the die as production sets them, with the figures of the search."""
    text = ops_deck(settings, "full-scale search and held balance points", TRIM_VDD, TRIM_TEMP,
                    fs_trim.NOMINAL, NOMINAL_BALANCE, 0, TRIM_VDD, trim_text())
    values = ngspice.run(text, settings["folder"], "trim")
    fstrim = fs_trim.check_code(values["fstrim"])
    held = [share_pct(values[name] * WIDTH, FULL) for name in ("id_held_low", "id_held_high")]
    baltrim, slope = pick_trim(*held)
    return {"fstrim": fstrim, "baltrim": baltrim, "trim_slope_pct": slope,
            "held_low_pct": held[0], "held_high_pct": held[1],
            "ifs_up_untrimmed_ua": values["ifs_up_nominal_ua"],
            "ifs_dn_untrimmed_ua": values["ifs_nominal_ua"], "ifs_dn_trim_ua": values["ifs_trim_ua"],
            "idac_drop_trim_v": values["idac_drop_trim_v"]}


# ==============================================================================
# Shipped state at the corner
# ==============================================================================

SHIPPED_UP = """
option temp={temp}
{balance}
alter vupin dc={vdd:g}
alter vdnin dc=0
op
let fs_up{suffix}_ua = {up}*1e6
let idac_drop{suffix}_v = v(vdd) - v(idac)
print fs_up{suffix}_ua idac_drop{suffix}_v
"""

SHIPPED_DN = """alter vupin dc=0
alter vdnin dc={vdd:g}
op
let fs_dn{suffix}_ua = {dn}*1e6
print fs_dn{suffix}_ua
"""

# i_d with UP on at the nominal balance code, the state that the full-scale
# figure once read, printed beside the shipped figure
UP_NOMINAL = """alter vdnin dc=0
alter vupin dc={vdd:g}
{balance}
op
let fs_up_baltrim8{suffix}_ua = {up}*1e6
print fs_up_baltrim8{suffix}_ua
"""


def temperatures(settings):
    """(temperature, suffix) of the corner, and of 85 C at a cold corner."""
    found = [(settings["temp"], "")]
    if settings["temp"] < TRIM_TEMP:
        found.append((HOT, "_hot"))
    return found


def shipped_text(vdd, temp, baltrim, suffix, nominal_too, down_too=True):
    text = SHIPPED_UP.format(temp=temp, vdd=vdd, suffix=suffix, balance=balance_bits(baltrim, vdd), up=UP_CURRENT)
    if down_too:
        text += SHIPPED_DN.format(vdd=vdd, suffix=suffix, dn=DN_CURRENT)
    if nominal_too:
        text += UP_NOMINAL.format(vdd=vdd, suffix=suffix, balance=balance_bits(NOMINAL_BALANCE, vdd), up=UP_CURRENT)
    return text


def shipped(settings, fstrim, baltrim, nominal_too=True, hot=True, down_at_trim=None):
    """Full-scale figures of the trimmed die at the corner, and with hot at 85 C at a cold corner.

    fs_error_pct is the shipped state: the mean of the UP and DN currents, each held alone, at code
    255 with both trims set. With nominal_too, i_d with UP on at baltrim 8 is read as well.
    down_at_trim, the DN current in uA that the search left at 3.3 V and 27 C, stands in for the DN
    point where the corner is that condition, because the balance trim leaves DN alone."""
    vdd = settings["vdd"]
    cases = temperatures(settings) if hot else temperatures(settings)[:1]

    # At baltrim 8 the shipped UP point is that state already
    nominal_run = nominal_too and baltrim != NOMINAL_BALANCE
    reused = {suffix for temp, suffix in cases
              if down_at_trim is not None and (temp, vdd) == (TRIM_TEMP, TRIM_VDD)}
    control = ngspice.SHORT_GMIN_STEPS + "".join(shipped_text(vdd, temp, baltrim, suffix, nominal_run,
                                                              suffix not in reused)
                                                 for temp, suffix in cases)
    text = ops_deck(settings, "trimmed die at the corner", vdd, settings["temp"], fstrim, baltrim, vdd, 0, control)
    values = ngspice.run(text, settings["folder"], "shipped")
    figures = {}
    for _, suffix in cases:
        up = values[f"fs_up{suffix}_ua"]
        down = down_at_trim if suffix in reused else values[f"fs_dn{suffix}_ua"]
        mean = (up + down) / 2
        figures |= {f"fs{suffix}_ua": mean,
                    f"fs_error{suffix}_pct": 100 * (mean * 1e-6 / TARGET - 1),
                    f"fs_up{suffix}_ua": up, f"fs_dn{suffix}_ua": down,
                    f"idac_drop{suffix}_v": values[f"idac_drop{suffix}_v"]}
        if nominal_too:
            nominal = values[f"fs_up_baltrim8{suffix}_ua"] if nominal_run else up
            figures[f"fs_up_baltrim8_error{suffix}_pct"] = 100 * (nominal * 1e-6 / TARGET - 1)
    return figures


# ==============================================================================
# Trains at the corner
# ==============================================================================

# Start times in ns; each charge is read over the 100 ns from 5 ns before its
# pulse. At code 8 the single pulses follow three pairs, because their charge
# moves by up to 0.09 % with the number of pairs before them. The code-8
# train at 85 C stops after its pairs, because no row reads its single pulses.
PAIRS_8 = [20, 120, 220]
SINGLE_UP, SINGLE_DOWN = 400, 500

# The net charge of the first pair at code 255 is within 0.001 % of a pulse
# of that of the third, so the code-255 train stops after one pair, on the
# same sources.
PAIR_255, STOP_255 = 20, 120

# The charge of a single pulse converges as the local truncation error
# tightens. On tt sample 1 the code-8 UP pulse read 50.311 fC with ngspice's
# trtol of 7 and a 0.5 ns largest step, 50.041 fC at reltol=1e-5 and 49.979 fC
# at reltol=1e-6. With trtol=3 the local error sets the step between pulses,
# so the largest step can be 5 ns: the pulse reads 50.166 fC, nearer the
# converged charge, in a quarter fewer Newton steps (design notes 6.9). The
# short gmin steps move the pulses by under 1e-5 of themselves at this step
# control.
TRAIN_OPTIONS = f"{ngspice.SHORT_GMIN_STEPS} trtol=3"
LARGEST_STEP_NS = 5

# Both trains of a temperature share one ngspice process, the code-8 train
# first, so that its matrix is that of a run of its own. Each measure prints
# its value with six digits, so the full value is printed again under a name
# of its own.
TRAIN = """tran 0.5n {stop}n 0 {largest}n
let id = {current}
meas tran net_pair{code} integ id from={start}n to={end}n
meas tran nctl_end{code} find v(nctl) at={end}n
meas tran rep_end{code} find v(rep) at={end}n
let net{code} = net_pair{code}
let nctl{code}_v = nctl_end{code}
let rep{code}_v = rep_end{code}
print net{code} nctl{code}_v rep{code}_v
{single}"""

SINGLE = """meas tran q_up integ id from={up}n to={down}n
meas tran q_dn integ id from={down}n to={stop}n
let qup = q_up
let qdn = q_dn
print qup qdn
"""


def edges(starts, vdd):
    """PWL points of 5 ns pulses (200 ps edges, 50 % width 5 ns) from these start times in ns."""
    points = []
    for start in starts:
        points += [f"{start}n 0", f"{start + 0.2:.1f}n {vdd}", f"{start + 5.0:.1f}n {vdd}", f"{start + 5.2:.1f}n 0"]
    return " ".join(points)


def trains_text(settings, fstrim, baltrim, temp):
    """Deck of the code-8 train and then the code-255 train, with the single pulses at code 8 at
    the corner's own temperature."""
    vdd = settings["vdd"]
    single = temp == settings["temp"]
    up = PAIRS_8 + ([SINGLE_UP] if single else [])
    down = PAIRS_8 + ([SINGLE_DOWN] if single else [])
    stop = SINGLE_DOWN + 100 if single else PAIRS_8[-1] + 100
    singles = SINGLE.format(up=SINGLE_UP - 5, down=SINGLE_DOWN - 5, stop=SINGLE_DOWN + 95) if single else ""
    control = TRAIN_OPTIONS + "\n"
    control += TRAIN.format(code=8, stop=stop, largest=LARGEST_STEP_NS, start=PAIRS_8[-1] - 5,
                            end=PAIRS_8[-1] + 95, single=singles, current=UP_CURRENT)
    control += "".join(f"alter vcode{bit} dc={vdd:g}\n" for bit in range(8))
    control += TRAIN.format(code=FULL, stop=STOP_255, largest=LARGEST_STEP_NS, start=PAIR_255 - 5,
                            end=PAIR_255 + 95, single="", current=UP_CURRENT)
    return TRAIN_DECK.format(title="pulse trains at codes 8 and 255", header=settings["header"],
                             netlist=settings["netlist"], root=settings["root"], temp=temp, vdd=vdd,
                             iref=settings["iref"], code=8, fstrim=fstrim, baltrim=baltrim,
                             up=edges(up, vdd), dn=edges(down, vdd), control=control)


def trains(settings, fstrim, baltrim, temp, suffix=""):
    """Figures of the code-8 and code-255 trains at one temperature, suffix before each unit."""
    name = "trains" if temp == settings["temp"] else "trains_hot"
    values = ngspice.run(trains_text(settings, fstrim, baltrim, temp), settings["folder"], name)
    charge8 = 8 * UNIT * WIDTH
    figures = {f"net255{suffix}_pct": abs(share_pct(values["net255"], FULL)),
               f"net8{suffix}_pct": abs(share_pct(values["net8"], 8)),
               f"servo255{suffix}_mv": abs(values["nctl255_v"] - values["rep255_v"]) * 1e3,
               f"servo8{suffix}_mv": abs(values["nctl8_v"] - values["rep8_v"]) * 1e3}
    if temp == settings["temp"]:
        figures |= {f"up8_abs{suffix}_pct": (values["qup"] / charge8 - 1) * 100,
                    f"dn8_abs{suffix}_pct": (-values["qdn"] / charge8 - 1) * 100}
    return figures


# ==============================================================================
# Main
# ==============================================================================

def measure(settings):
    """Both trims as production sets them, then the shipped die and its trains at the corner."""
    figures = trim_die(settings)
    fstrim, baltrim = figures["fstrim"], figures["baltrim"]
    figures |= shipped(settings, fstrim, baltrim, down_at_trim=figures["ifs_dn_trim_ua"])
    for temp, suffix in temperatures(settings):
        figures |= trains(settings, fstrim, baltrim, temp, suffix)
    return figures


def settings_from(environment):
    return ngspice.corner_settings(environment, "trim")


def main():
    settings = settings_from(os.environ)
    try:
        figures = measure(settings)
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"trim: {error}")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
