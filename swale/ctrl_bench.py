# ------------------------------------------------------------------------------
# ctrl_bench.py  Icarus testbenches of the control logic
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "swale_ctrl.sv"

# name: (testbench, top, figure)
BENCHES = {
    "main":  (ROOT / "tb" / "swale_ctrl_tb.sv", "swale_ctrl_tb", "failures"),
    "reset": (ROOT / "tb" / "swale_ctrl_reset_tb.sv", "swale_ctrl_reset_tb", "reset_unknowns"),
}

# Each testbench stops itself at its own cycle limit well before this.
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def parse(text, figure):
    """The count printed exactly once as 'figure = N' in a testbench log."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip().startswith(figure):
            continue
        match = re.fullmatch(rf"\s*{figure}\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"line {number}: '{line.strip()}' is no '{figure} = N' line")
        found.append(int(match[1]))
    if not found:
        raise BenchError(f"no '{figure} = N' line")
    if len(found) > 1:
        raise BenchError(f"'{figure}' printed {len(found)} times")
    return found[0]


def run_tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIMEOUT_S} s; see {log}")
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def simulate(name, folder):
    """Compile and run one testbench in folder and return its figure."""
    bench, top, figure = BENCHES[name]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), str(DESIGN), str(bench)],
             folder, folder / f"{name}_compile.log")
    log = folder / f"{name}.log"
    text = run_tool(["vvp", "-n", str(image)], folder, log)
    try:
        return parse(text, figure)
    except BenchError as error:
        raise BenchError(f"{log}: {error}")


def main():
    own = not os.environ.get("SIGNOFF_DIR")
    folder = Path(tempfile.mkdtemp(prefix="ctrl_bench_") if own else os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {BENCHES[name][2]: simulate(name, folder) for name in BENCHES}
    except BenchError as error:
        sys.exit(f"ctrl_bench: {error}")

    # A temporary folder is kept only for a failed run's logs
    if own:
        shutil.rmtree(folder)
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
