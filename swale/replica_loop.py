# ------------------------------------------------------------------------------
# replica_loop.py  replica buffer loop gain, offset and settling
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from swale import ngspice, settle

START          = "start.ic"
WALK           = "walk.ic"
HOT_C          = 85
WALK_STEP_C    = 5
TIGHT_RELTOL   = "1e-6"
DEFAULT_RELTOL = "1e-3"
SAME_POINT_MV  = 0.01
RELTOL         = re.compile(r"^\s*\.options?\b.*?\breltol\s*=\s*([^\s,]+)", re.IGNORECASE | re.MULTILINE)
TEMP           = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# vgx is joined only to voltage sources, so KLU has no diagonal entry for it
# and a nodeset there stops ngspice. vhold holds it anyway.
SOURCE_ONLY = ("vgx",)

# case       imis    offset figure           crossing
CASES = (("nominal", "0",    "rep_offset_mv",        "ugf_hz"),
         ("sink",    "50u",  "rep_offset_sink_mv",   "ugf_sink"),
         ("source",  "-50u", "rep_offset_source_mv", "ugf_source"))

FIGURES = ("rep_offset_mv", "ugf_hz", "phase_nominal", "dc_loop_gain_db", "pm_nominal_deg",
           "rep_offset_sink_mv", "ugf_sink", "phase_sink", "pm_sink_deg",
           "rep_offset_source_mv", "ugf_source", "phase_source", "pm_source_deg",
           "pm_deg")

# ==============================================================================
# Deck
# ==============================================================================

DECK = """\
replica_loop: swale_repbuf loop gain with the steering cell on rep
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/swale_dac.spice"
.param code=255 fstrim=8 baltrim=8
.include "{root}/benches/pins.inc"

* ==============================================================================
* Supplies, reference and pins
* ==============================================================================

vsup   vdd   0     {{vdd}}
iin    vdd   iref  {{iref}}

vup    ups   0     0
rup    ups   up    1k
vdn    dns   0     0
rdn    dns   dn    1k

* Unused bias outputs end in their receiving diodes' range
vo_ota ib_ota 0    1.0
vo_cmo ib_cmo 0    1.0
vo_cmi ib_cmi 0    1.0

* Virtual grounds, held at half the supply
vhold  vgx   0     {{vdd/2}}
vvgp   vgp   vgx   0
vvgn   vgn   vgx   0

* ==============================================================================
* Pump stage with every source steered into rep
* ==============================================================================
* nctl sits on vcm, where the input servo holds it at this loop's frequencies.
* The servo pair's other gate is on rep and loads it with a negative
* conductance. Do not tie nctl to rep: both gates then move together and the
* load disappears from the loop.

xbias  iref ib_dac ib_ota ib_cmo ib_cmi ib_rep ib_steer vcm vdd 0 swale_bias
xdac   ib_dac code0 code1 code2 code3 code4 code5 code6 code7
+      fstrim0 fstrim1 fstrim2 fstrim3 idac vdd 0 swale_dac
xsteer idac up dn baltrim0 baltrim1 baltrim2 baltrim3 vcm vgp vgn rep ib_steer vdd 0 swale_steer

* ==============================================================================
* Buffer with the loop broken at its sense gate
* ==============================================================================
* vinj sits between rep and a MOS gate, so the voltage ratio across it is the
* loop gain with no loading correction. imis stands in for the unsteered
* source mismatch at its +-50 uA extremes.

xrep   rep sense vcm ib_rep vdd 0 swale_repbuf_core
vinj   sense rep   dc 0 ac 1
imis   0     rep   dc 0

* The default solver takes minutes over the DAC array at ss_cold, KLU seconds.
.option klu

{nodesets}

.control
set noaskquit
{control}
.endc
.end
"""

# Without a nodeset, Newton misses the nominal point at tt and the transient
# fallback stops on a time step too small. Only rep and vcm are set here,
# because a nodeset on a node joined only by rppd stops ngspice under KLU.
COLD_NODESETS = ".nodeset v(rep)={vdd/2} v(vcm)={vdd/2}"

START_CONTROL = f"""\
op
wrnodev {START}
let rep_offset_mv = (v(rep) - v(vcm))*1e3
echo "rep_offset_mv = $&rep_offset_mv"
"""

# At sf and fs, -40 C and 3.0 V, gmin and source stepping from cold both miss
# the nominal point, and so does an op from the nodesets of a 27 C point. From
# cold at 85 C each of those dies converges, so where the cold start takes the
# transient fallback, a dc sweep walks the point down from there to the corner
# and a fresh op starts from its last step. A second op in one run starts cold
# again, so only a dc sweep carries the point from one temperature to the next.
WALK_CONTROL = """\
dc temp {hot} {temp} {step}
let last = length(v(rep)) - 1
let walk_offset_mv = (v(rep)[last] - v(vcm)[last])*1e3
echo "walk_offset_mv = $&walk_offset_mv"
wrnodev {file}
"""

# Each case is followed by a 5 us transient from its operating point, and the
# drift of every node over it shows that the point is a settled one. Newton
# stops within reltol, which at 1e-4 leaves xrep.x up to 60 uV off its settled
# value, so the operating points of op and ac are solved to 1e-6. The transient
# keeps the sign-off tolerance, which sets its time steps.
CASE = """\
* {case}
alter imis dc = {current}
option reltol={tight}
op
wrnodev op_{case}.ic
let {offset} = (v(rep) - v(vcm))*1e3
echo "{offset} = $&{offset}"
ac dec 20 100 1g
let tdb = db(-v(rep)/v(sense))
let tph = 180/pi*cph(-v(rep)/v(sense))
meas ac {crossing} when tdb=0 fall=1
meas ac phase_{case} find tph at={crossing}
{extra}let pm_{case}_deg = 180 + phase_{case}
echo "pm_{case}_deg = $&pm_{case}_deg"
set pm_{case} = "$&pm_{case}_deg"
option reltol={reltol}
tran 100n 5u
wrnodev end_{case}.ic

"""

# Each ac run opens a new plot, so the margins are carried in variables
WORST = """\
* worst of the three
let pm_deg = $pm_nominal
if $pm_sink < pm_deg
  let pm_deg = $pm_sink
end
if $pm_source < pm_deg
  let pm_deg = $pm_source
end
echo "pm_deg = $&pm_deg"
"""


def deck(settings, nodesets, control):
    """The bench deck; both stages share every line above the nodesets, so the sample stays the same die."""
    return DECK.format(nodesets=nodesets, control=control, **settings)


def cases_text(reltol):
    text = ""
    for case, current, offset, crossing in CASES:
        extra = "meas ac dc_loop_gain_db find tdb at=100\n" if case == "nominal" else ""
        text += CASE.format(case=case, current=current, offset=offset, crossing=crossing, extra=extra,
                            tight=TIGHT_RELTOL, reltol=reltol)
    return text + WORST


def header_reltol(text):
    """The last reltol that the model header sets, or ngspice's default."""
    found = RELTOL.findall(text)
    return found[-1] if found else DEFAULT_RELTOL


def header_temp(text):
    """The temperature in C that the model header's last .temp sets."""
    found = TEMP.findall(text)
    if not found:
        raise ngspice.SimulationError("the model header sets no .temp")
    try:
        temp = float(found[-1])
    except ValueError:
        raise ngspice.SimulationError(f"the model header sets .temp {found[-1]}") from None
    if not math.isfinite(temp):
        raise ngspice.SimulationError(f"the model header sets .temp {found[-1]}")
    return temp


# ==============================================================================
# Runs
# ==============================================================================
# Every analysis solves its own operating point. From cold that is gmin
# stepping over the DAC array, and at tt with +-50 uA it went on through source
# stepping to the transient fallback, six times in about 12 CPU-minutes. The
# nominal point is therefore found once, cold, and its node voltages are handed
# to every analysis of the second run as .nodeset.

def start(settings):
    """Nominal operating point, from cold or else walked down from HOT_C; returns its nodesets and REP offset."""
    folder = settings["folder"]
    try:
        values = ngspice.run(deck(settings, COLD_NODESETS, START_CONTROL), folder, "replica_start")
    except ngspice.SimulationError:
        if not fell_back(folder / "replica_start.log"):
            raise
        values = walk(settings)
    return start_nodesets(folder), values["rep_offset_mv"]


def walk(settings):
    """The nominal point from the last step of a walk down from HOT_C; returns the printed figures."""
    folder = settings["folder"]
    control = walk_control(header_temp(Path(settings["header"]).read_text()))
    ngspice.run(deck(settings, COLD_NODESETS, control), folder, "replica_walk")
    return ngspice.run(deck(settings, start_nodesets(folder, WALK), START_CONTROL), folder, "replica_restart")


def walk_control(temp):
    """A dc sweep from HOT_C down to temp in equal steps of at most WALK_STEP_C."""
    if temp >= HOT_C:
        raise ngspice.SimulationError(f"the cold start fell back, and a corner at {temp:g} C is not below {HOT_C} C "
                                      "to walk down to")
    steps = math.ceil((HOT_C - temp) / WALK_STEP_C)
    return WALK_CONTROL.format(hot=HOT_C, temp=f"{temp:g}", step=repr((temp - HOT_C) / steps), file=WALK)


def fell_back(log):
    """Whether an ngspice log shows the transient fallback; a missing log shows none."""
    log = Path(log)
    return log.is_file() and ngspice.FALLBACK in log.read_text().lower()


def start_nodesets(folder, name=START):
    held = tuple(f".nodeset v({node})=" for node in SOURCE_ONLY)
    lines = ngspice.warm_nodesets(folder / name).splitlines()
    return "\n".join(line for line in lines if not line.startswith(held))


def measure(settings, nodesets):
    """The three cases from the nominal point; returns the printed figures."""
    reltol = header_reltol(Path(settings["header"]).read_text())
    values = ngspice.run(deck(settings, nodesets, cases_text(reltol)), settings["folder"], "replica_loop")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ngspice.SimulationError(f"replica_loop printed no {', '.join(missing)}")
    return values


def check_same_point(start_mv, second_mv):
    """Both runs must find the same nominal point, which a different die or state would move by millivolts."""
    if abs(start_mv - second_mv) > SAME_POINT_MV:
        raise ngspice.SimulationError(f"the nominal REP offset is {start_mv} mV from cold and {second_mv} mV "
                                      "from the nodesets")


def settling(folder):
    """Largest drift in volts of each case and the node where it is."""
    return {case: settle.drift(settle.read(folder / f"op_{case}.ic"), settle.read(folder / f"end_{case}.ic"))
            for case in settle.CASES}


def settings_from(environment):
    return ngspice.signoff_settings(environment, "replica_loop")


def report(values, drifts):
    lines = [f"{name} = {values[name]:.7g}" for name in FIGURES]
    for case, (volts, node) in drifts.items():
        lines.append(f"settle_{case}_uv = {volts * 1e6:.6g}")
        lines.append(f"settle_{case}_node: {node}")
    lines.append(f"settle_uv = {max(volts for volts, _ in drifts.values()) * 1e6:.6g}")
    return "\n".join(lines)


def main():
    settings = settings_from(os.environ)
    try:
        nodesets, start_mv = start(settings)
        values = measure(settings, nodesets)
        check_same_point(start_mv, values["rep_offset_mv"])
        drifts = settling(settings["folder"])
    except (ngspice.SimulationError, settle.DataError, OSError) as error:
        sys.exit(f"replica_loop: {error}")
    print(report(values, drifts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
