# ------------------------------------------------------------------------------
# ngspice.py  runs one ngspice deck and reads its figures
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(\s.*)?$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector"
                   r"|unable to open|undefined parameter|too (few|many) parameters|doesn't exist in the matrix"
                   r"|out of memory|is not available or has zero length", re.IGNORECASE)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|\bmeas\w*\s+\w+\s+(\w+)\b.*\bfailed!|^\s*error: measure\s+(\w+)", re.IGNORECASE)
FALLBACK = "transient op started"

# Control line for decks of operating points and DC sweeps. A gmin step that
# has not converged after 15 Newton iterations is ended and a smaller one
# taken, in place of ngspice's 50, and the cold operating points of the pump
# then take about 40 % fewer iterations and land on the same node voltages
# (10 and 20 are slower). Transients whose figures stay the same use it too.
SHORT_GMIN_STEPS = "option itl2=15"
IC = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Write folder/name.sp, run it in ngspice and return {name: value} of every 'name = number' line.

    A run whose operating point came from ngspice's transient fallback is refused, because that
    point can leave latches and bias loops anywhere, and so is a name printed twice. A measure
    prints its own line, so a deck prints a measured value again only under another name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # One thread, whatever the user start-up file says
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)

    # Failures, the simulator's own first, since a failed analysis also fails every measure after it
    errors = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{deck}: {errors[0]}; see {log}")
    failed = [next(filter(None, match.groups())) for match in map(FAILED.search, done.stdout.splitlines()) if match]
    if failed:
        raise SimulationError(f"{deck}: measure {', '.join(dict.fromkeys(failed))} failed; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {done.returncode}; see {log}")
    if FALLBACK in done.stdout.lower():
        raise SimulationError(f"{deck}: an operating point took ngspice's transient fallback; see {log}")

    # Figures
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        if not match[2]:
            raise SimulationError(f"{deck}: {match[1]} was printed without a value; see {log}")
        try:
            number = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(number):
            raise SimulationError(f"{deck}: {match[1]} = {match[2]} is not a finite number; see {log}")

        # Two analyses that print one name would leave the last value standing
        name = match[1].lower()
        if name in values:
            raise SimulationError(f"{deck}: {match[1]} was printed twice; see {log}")
        values[name] = number
    if not values:
        raise SimulationError(f"{deck}: printed no 'name = number' line; see {log}")
    return values


def signoff_settings(environment, what, extra=()):
    """The work folder, model header, netlist and project root that signoff hands a command bench."""
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *extra)
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise SystemExit(f"{what}: {', '.join(missing)} not set")
    return {"folder": Path(environment["SIGNOFF_DIR"]), "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"], "root": str(Path(__file__).resolve().parent.parent)}


def corner_settings(environment, what):
    """The same with the corner's supply, temperature and reference current as numbers."""
    settings = signoff_settings(environment, what, ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IREF"))
    settings.update(vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]),
                    iref=float(environment["SIGNOFF_IREF"]))
    return settings


# ==============================================================================
# Warm start
# ==============================================================================
# A cold operating point of a pump deck goes through gmin stepping, over a
# thousand Newton steps on the DAC array. Handed every node voltage of a near
# state as .nodeset, the same point takes about fifteen.

def rppd_only_nodes(folder=ROOT / "circuits"):
    """Inner node names that the subcircuits join only to rppd terminals.

    KLU has no diagonal entry for such a node, and a .nodeset on it stops ngspice with 'needed
    element doesn't exist in the matrix'. A node held only by sources has none either, and the
    project's decks have none of those."""
    found = set()
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        ports, used = set(), {}
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports, used = set(words[2:]), {}
            elif keyword == ".ends":
                found |= {node for node, kinds in used.items() if kinds == {"rppd"} and node not in ports}
            elif keyword[0] in "xrcvilmdbeg":
                terminals = [word for word in words[1:] if "=" not in word]
                kind = terminals[-1].lower() if keyword[0] == "x" else keyword[0]
                if keyword[0] == "x":
                    terminals = terminals[:-1]
                if kind == "rppd":
                    terminals = terminals[:2]
                for node in terminals[:2] if keyword[0] in "rcvil" else terminals:
                    used.setdefault(node, set()).add(kind)
    return found


def nodesets(text, skip=frozenset()):
    """The .ic lines that ngspice's wrnodev writes, as .nodeset lines, leaving out inner nodes named in skip."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC.match(line)
        if not match:
            raise SimulationError(f"unexpected line from wrnodev: {line!r}")
        try:
            volts = float(match[2])
        except ValueError:
            raise SimulationError(f"wrnodev wrote {match[2]!r} for {match[1]}") from None
        if not math.isfinite(volts):
            raise SimulationError(f"wrnodev wrote {match[2]!r} for {match[1]}")
        node = match[1]
        if "." in node and node.rsplit(".", 1)[1] in skip:
            continue
        lines.append(f".nodeset v({node})={match[2]}")
    if not lines:
        raise SimulationError("wrnodev wrote no node voltage")
    return "\n".join(lines)


def warm_nodesets(path):
    """The nodesets of a wrnodev file for a KLU deck of the project's circuits."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    return nodesets(path.read_text(), rppd_only_nodes())
