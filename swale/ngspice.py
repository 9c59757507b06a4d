# ------------------------------------------------------------------------------
# ngspice.py  runs one ngspice deck and reads its figures
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(\s.*)?$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector"
                   r"|unable to open|undefined parameter|too (few|many) parameters", re.IGNORECASE)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed\b|\bmeas\w*\s+\w+\s+(\w+)\b.*\bfailed!|^\s*error: measure\s+(\w+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Write folder/name.sp, run it in ngspice and return {name: value} of every 'name = number' line."""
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

    # Failures
    failed = [next(filter(None, match.groups())) for match in map(FAILED.search, done.stdout.splitlines()) if match]
    if failed:
        raise SimulationError(f"{deck}: measure {', '.join(dict.fromkeys(failed))} failed; see {log}")
    errors = [line.strip() for line in done.stdout.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{deck}: {errors[0]}; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {done.returncode}; see {log}")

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
        values[match[1].lower()] = number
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
