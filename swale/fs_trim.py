# ------------------------------------------------------------------------------
# fs_trim.py  full-scale trim search shared by the trim benches
# ------------------------------------------------------------------------------

from swale import ngspice

TARGET = 318.75e-6
NOMINAL = 8
CODES = range(16)
TRIM_VDD, TRIM_TEMP = 3.3, 27.0
FIRST_RATIO, STEP_RATIO = 0.92, 0.01

RULE = "* " + "-" * 78

# ==============================================================================
# Deck
# ==============================================================================

# Shared by the trim and model benches
PUMP_STAGE = """\
{rule}
* Supply and reference
{rule}
vsup  vdd  0    {supply}
iiref vdd  iref {{iref}}
cref  iref 0    1p

{rule}
* Pump stage
{rule}
* The virtual grounds sit on the filter's common-mode capacitance and the real
* input servo drives nctl, as in the other pump benches.
.include "{root}/benches/pump_core.inc"
rlota  ib_ota 0 20.5k
rlcmo  ib_cmo 0 82k

vmp   vgp vcmnode 0
vmn   vgn vcmnode 0
ccm   vcmnode 0 208p
"""

# The trim is linear in the code, so the code is estimated from the nominal
# run, that code is simulated, and then the one neighbour that the current
# rises or falls towards. The current rises with the code, so the other
# neighbour can never be nearer the aim. Each is an operating point rather
# than a step of a transient, because vbn carries the gate area of the whole
# array and takes microseconds to settle.
SEARCH = """\
{short_gmin_steps}
option temp={trim_temp}
alter vsup dc={trim_vdd}
{nominal_bits}
op
let ifs = {current}
let ifs_nominal_ua = ifs*1e6
print ifs_nominal_ua
let aim = {aim}
set aim = "$&aim"
let guess = nint((({first_ratio} + {step_ratio}*{nominal})*$aim/ifs - {first_ratio})/{step_ratio})
if guess < {low}
  let guess = {low}
end
if guess > {high}
  let guess = {high}
end
let miss = abs(ifs - $aim)
let drop = v(vdd) - v(idac)
set guess = "$&guess"
set guess_ifs = "$&ifs"
set best = {nominal}
set best_miss = "$&miss"
set best_ifs = "$&ifs"
set best_drop = "$&drop"
let candidate = $guess
{guess_run}
let candidate = $guess + 1
if $guess_ifs > $aim
  let candidate = $guess - 1
end
{neighbour_run}
let fstrim = $best
let ifs_trim_ua = $best_ifs*1e6
let idac_drop_trim_v = $best_drop
print fstrim ifs_trim_ua idac_drop_trim_v
"""

# The nominal code is already simulated, so a candidate equal to it is skipped.
CANDIDATE = """\
set candidate = "$&candidate"
if candidate <> {nominal}
  {bits}
  op
  let ifs = {current}
  set guess_ifs = "$&ifs"
  let miss = abs(ifs - $aim)
  let drop = v(vdd) - v(idac)
  if miss < $best_miss
    set best = $candidate
    set best_miss = "$&miss"
    set best_ifs = "$&ifs"
    set best_drop = "$&drop"
  end
end
"""

CORNER = """\
option temp={temp}
alter vsup dc={vdd}
{nominal_bits}
op
let ifs_untrimmed{suffix}_ua = {current}*1e6
print ifs_untrimmed{suffix}_ua
{trimmed_bits}
op
let ifs{suffix}_ua = {current}*1e6
let error{suffix}_pct = 100*(ifs{suffix}_ua*1e-6/{target} - 1)
let idac_drop{suffix}_v = v(vdd) - v(idac)
print ifs{suffix}_ua error{suffix}_pct idac_drop{suffix}_v
"""

def trim_bits(code=NOMINAL, vdd=TRIM_VDD):
    """Sources vfsd0..3 of the trim pins at a code, through 1 kohm."""
    lines = []
    for bit in range(4):
        level = vdd * (code >> bit & 1)
        lines += [f"vfsd{bit}  fs{bit}   0 {level:g}", f"rfs{bit}   fs{bit}   fstrim{bit} 1k"]
    return "\n".join(lines)


def code_pins():
    return "\n".join(f"rcode{bit} vdd   code{bit}    1k" for bit in range(8))


def hold_bits(code, vdd):
    """Control lines that hold the trim pins at a code, which may be a shell variable such as $fstrim."""
    lines = []
    for bit in range(4):
        lines.append(f"let level = {vdd}*(floor(({code})/{2 ** bit}) - 2*floor(({code})/{2 ** (bit + 1)}))")
        lines.append(f"alter vfsd{bit} dc=$&level")
    return "\n".join(lines)


def search_text(current, aim=TARGET):
    """Control lines of the search at 3.3 V and 27 C.

    current is the expression of the searched current and aim the value it should reach, which
    may use ifs, that current at the nominal code."""
    candidate = CANDIDATE.format(current=current, nominal=NOMINAL,
                                 bits=hold_bits("$candidate", TRIM_VDD).replace("\n", "\n  "))
    return SEARCH.format(short_gmin_steps=ngspice.SHORT_GMIN_STEPS, trim_temp=TRIM_TEMP, trim_vdd=TRIM_VDD,
                         nominal_bits=hold_bits(NOMINAL, TRIM_VDD), aim=aim,
                         first_ratio=FIRST_RATIO, step_ratio=STEP_RATIO, nominal=NOMINAL,
                         current=current, low=CODES[1], high=CODES[-2], guess_run=candidate,
                         neighbour_run=candidate)


def corner_text(settings, current, temp=None, suffix=""):
    """Control lines of the untrimmed and trimmed current at the corner, or at temp on its supply."""
    return CORNER.format(temp=settings["temp"] if temp is None else temp, vdd=settings["vdd"], target=TARGET,
                         current=current, suffix=suffix, nominal_bits=hold_bits(NOMINAL, settings["vdd"]),
                         trimmed_bits=hold_bits("$best", settings["vdd"]))


# ==============================================================================
# Runs
# ==============================================================================

def check_code(value):
    code = round(value)
    if abs(value - code) > 1e-6 or code not in CODES:
        raise ngspice.SimulationError(f"the trim search returned {value}, which is no trim code")
    return code
