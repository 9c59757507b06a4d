# ------------------------------------------------------------------------------
# noise.py  pump output noise current from .noise
# ------------------------------------------------------------------------------
"""Differential output noise current at 1 MHz, code 255, both switches on.

ngspice's .noise runs only with the sparse solver, which needs many minutes
to find the operating point of the pump at ss, -40 C. The operating point is
therefore found first with KLU and handed to the noise run as .nodeset."""

import os
import sys

from swale import ngspice

DECK = """noise bench, {name}
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/swale_dac.spice"
{options}
.include "{root}/benches/noise.inc"
{nodeset}
.control
{control}
.endc
.end
"""

OPERATING_POINT = """{short_gmin_steps}
op
wrnodev {nodes}
let vdd_v = v(vdd)
let nctl_v = v(nctl)
print vdd_v nctl_v
"""

NOISE = """noise v(idout) iiref dec 10 1e5 1e7
setplot noise1
let id_pa = onoise_spectrum[10]*1e12
let f_check = frequency[10]
print id_pa f_check
"""

def settings_from(environment):
    return ngspice.signoff_settings(environment, "noise")


def measure(settings):
    """Operating point with KLU, then .noise from it; returns the figures of both runs."""
    nodes = settings["folder"] / "nodes.txt"
    control = OPERATING_POINT.format(nodes=nodes, short_gmin_steps=ngspice.SHORT_GMIN_STEPS)
    point = ngspice.run(DECK.format(name="operating point", options=".options klu", nodeset="", control=control,
                                    **settings), settings["folder"], "noise_op")
    if not nodes.is_file():
        raise ngspice.SimulationError(f"{nodes} was not written")
    guess = ngspice.nodesets(nodes.read_text())
    values = ngspice.run(DECK.format(name="noise", options="", nodeset=guess, control=NOISE, **settings),
                         settings["folder"], "noise")
    if abs(values["f_check"] - 1e6) > 1:
        raise ValueError(f"the spectrum point is at {values['f_check']} Hz, not 1 MHz")
    return values | point


def main():
    settings = settings_from(os.environ)
    try:
        values = measure(settings)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"noise: {error}")
    print(f"id_pa = {values['id_pa']:.6g}")
    print(f"vdd_v = {values['vdd_v']:.6g}")
    print(f"nctl_v = {values['nctl_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
