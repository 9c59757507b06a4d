# ------------------------------------------------------------------------------
# test_inl.py  endpoint INL and DNL of the DAC sweep
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from swale import inl, model

CASES = Path(__file__).parent / "cases"
LSB = 1.25e-6


def ideal(gain=1.0, offset=0.0):
    return {code: offset + gain * code * LSB for code in range(8, 256)}


def test_straight_line_has_no_error():
    lsb, errors, steps = inl.endpoint_fit(ideal(gain=1.03, offset=2e-7))
    assert lsb == pytest.approx(1.03 * LSB)
    assert max(map(abs, errors.values())) < 1e-9
    assert max(map(abs, steps.values())) < 1e-9


def test_one_raised_code():
    currents = ideal()
    currents[100] += 0.5 * LSB
    lsb, errors, steps = inl.endpoint_fit(currents)
    assert lsb == pytest.approx(LSB)
    assert errors[100] == pytest.approx(0.5)
    assert errors[99] == pytest.approx(0.0, abs=1e-9)
    assert steps[100] == pytest.approx(0.5)
    assert steps[101] == pytest.approx(-0.5)


def test_bow_is_measured_from_the_endpoints():
    # a parabola that bulges by 2 LSB at mid-scale
    currents = {code: code * LSB + 2 * LSB * (1 - ((code - 131.5) / 123.5) ** 2) for code in range(8, 256)}
    _, errors, _ = inl.endpoint_fit(currents)
    worst = max(errors, key=lambda code: abs(errors[code]))
    assert errors[worst] == pytest.approx(2.0, rel=1e-3)
    assert worst in (131, 132)


def test_worst_sign_in_both_orders():
    low = ideal()
    low[60] -= 0.7 * LSB
    low[200] += 0.3 * LSB
    high = ideal()
    high[60] -= 0.3 * LSB
    high[200] += 0.7 * LSB
    for currents, code in ((low, 60), (high, 200)):
        _, errors, _ = inl.endpoint_fit(currents)
        assert max(errors, key=lambda key: abs(errors[key])) == code


def test_falling_sweep_is_refused():
    falling = {code: -current for code, current in ideal().items()}
    with pytest.raises(inl.DataError):
        inl.endpoint_fit(falling)


def test_reads_the_wrdata_file():
    currents = inl.read(CASES / "dac_inl_bent.txt")
    assert len(currents) == 248
    assert currents[255] == pytest.approx(255 * LSB)


@pytest.mark.parametrize("name", ["dac_inl_short.txt", "dac_inl_garbled.txt", "dac_inl_absent.txt"])
def test_bad_files_are_refused(name):
    with pytest.raises(inl.DataError):
        inl.read(CASES / name)


def binary(bits):
    return {code: sum(current for bit, current in enumerate(bits) if code >> bit & 1) for code in range(8, 256)}


def test_superposition_of_binary_weights_is_exact():
    bits = [LSB * (1 << bit) * (1 + 0.01 * (-1) ** bit) for bit in range(8)]
    currents = binary(bits)
    assert inl.superposed(currents)[173] == pytest.approx(currents[173])
    difference, _, predicted = inl.superposition_difference(currents)
    assert difference < 1e-9
    assert max(map(abs, predicted.values())) > 0.5


def test_superposition_misses_a_raised_code():
    currents = ideal()
    currents[100] += 0.5 * LSB
    difference, code, _ = inl.superposition_difference(currents)
    assert difference == pytest.approx(0.5)
    assert code == 100


def test_bits_alone_are_read_below_full_scale():
    # lowering code 127 raises bit 7, which every code from 128 carries, and no other bit
    currents = ideal()
    currents[127] -= 1.0 * LSB
    assert inl.superposed(currents, ())[128] == pytest.approx(128 * LSB + LSB)
    assert inl.superposed(currents, ())[127] == pytest.approx(127 * LSB)


def through_mirror(bits):
    """A transfer whose steer mirror is 0.45 % strong at code 8 and 0.1 % at mid-scale, against code 255."""
    summed = binary(bits)
    return {code: current * (1 + 0.002 / (0.3 + current / summed[255])) / (1 + 0.002 / 1.3)
            for code, current in summed.items()}


def test_model_follows_the_mirror_where_the_bits_alone_miss():
    bits = [LSB * (1 << bit) * (1 + 0.01 * (-1) ** bit) for bit in range(8)]
    currents = through_mirror(bits)
    difference, _, _ = inl.superposition_difference(currents)
    alone, _, _ = inl.superposition_difference(currents, ())
    assert difference < 0.01
    assert alone > 0.1


def test_model_follows_a_transistor_sweep():
    # tt sample 3 of the full sweep, where the bits alone read 0.24 LSB off at code 95
    currents = inl.read(CASES / "dac_inl_sweep_tt3.txt")
    difference, _, _ = inl.superposition_difference(currents)
    alone, code, _ = inl.superposition_difference(currents, ())
    assert difference < 0.01
    assert alone == pytest.approx(0.241, abs=0.001)
    assert code == 95


def test_a_garbled_gain_code_is_refused():
    currents = ideal()
    currents[model.GAIN_CODES[1]] = -1e-6
    with pytest.raises(inl.DataError):
        inl.superposed(currents)
    with pytest.raises(inl.DataError):
        inl.superposition_difference(currents)


def run_main(folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "swale.inl"], cwd=Path(__file__).parent.parent,
                          env=environment, capture_output=True, text=True)


def test_main_prints_the_figures(tmp_path):
    (tmp_path / "dac_inl.txt").write_text((CASES / "dac_inl_bent.txt").read_text())
    done = run_main(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["inl_lsb"]) == pytest.approx(0.5, rel=1e-4)
    assert float(figures["dnl_lsb"]) == pytest.approx(0.5, rel=1e-4)
    assert float(figures["lsb_ua"]) == pytest.approx(1.25, rel=1e-6)
    assert float(figures["superposition_difference_lsb"]) == pytest.approx(0.5, rel=1e-4)
    assert float(figures["inl_superposition_lsb"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["bits_difference_lsb"]) == pytest.approx(0.5, rel=1e-4)
    assert int(figures["bits_difference_code"]) == 100


@pytest.mark.parametrize("name", ["dac_inl_short.txt", "dac_inl_garbled.txt"])
def test_main_fails_on_bad_files(tmp_path, name):
    (tmp_path / "dac_inl.txt").write_text((CASES / name).read_text())
    assert run_main(tmp_path).returncode != 0


def test_main_fails_without_a_file(tmp_path):
    assert run_main(tmp_path).returncode != 0


# ==============================================================================
# Code sweeps of benches/dac_inl_sweep.sp and dac_inl_sweep_held.sp
# ==============================================================================

SWEEP_PARTS = (".func", "vstep", "bcode", "rcode", "btie", "brep")

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "dac_inl_sweep.sp"
HELD = ROOT / "benches" / "dac_inl_sweep_held.sp"


def sweep_table(tmp_path, bench=BENCH):
    """Code pins, tie and replica current at every point of the bench's sweep, on stand-in nodes."""
    deck = bench.read_text()
    lines = [line for line in deck.splitlines() if line.startswith(SWEEP_PARTS)]
    control = ["dc vstep 24 767 1",
               "wrdata sweep.txt " + " ".join(f"v(code{bit})" for bit in range(8)) + " i(vtie) i(vrep)"]
    text = "\n".join(["sweep of dac_inl", ".param vdd=3.3 iref=10u",
                      "vidac idac_s 0 1.001", "vtie idac idac_s 0", "vidacr idacr 0 1", "vrep idacr_r 0 0",
                      *[line.replace("brep  idacr 0", "brep  idacr_r 0") for line in lines],
                      ".control", *control, ".endc", ".end", ""])
    (tmp_path / "sweep.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, check=True)
    rows = [list(map(float, line.split())) for line in (tmp_path / "sweep.txt").read_text().splitlines()]
    table = {}
    for row in rows:
        step = round(row[0])
        code = sum(round(row[1 + 2 * bit] / 3.3) << bit for bit in range(8))
        table[step] = (code, row[-3], row[-1])
    return table


@pytest.mark.parametrize("bench", [BENCH, HELD], ids=["sweep", "held"])
def test_sweep_frees_idac_at_every_measured_code(tmp_path, bench):
    assert "id_all[3*k + 2]" in bench.read_text()
    table = sweep_table(tmp_path, bench)
    assert sorted(table) == list(range(24, 768))
    for step, (code, tie, replica) in table.items():
        wanted, phase = divmod(step, 3)
        held = wanted - (phase == 0)
        assert code == held
        assert replica == pytest.approx(-held * 1.25e-6, rel=1e-9)
        assert tie == (pytest.approx(0.0, abs=1e-15) if phase == 2 else pytest.approx(-1.0, rel=1e-6))


def instances(text):
    """(name, cell) of every subcircuit instance, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [(line.split()[0], line.split()[-1]) for line in lines if line.startswith("x")]


def test_held_sweep_draws_the_same_devices():
    # A mismatch sample draws its devices in deck order, so the held deck must
    # place the cells of pump_core.inc where the sweep includes it.
    core = instances((ROOT / "benches" / "pump_core.inc").read_text())
    held = instances(HELD.read_text())
    assert held == core + [("xrep_steer", "swale_steer")]
    assert instances(BENCH.read_text()) == [("xrep_steer", "swale_steer")]
    assert BENCH.read_text().index(".include pump_core.inc") < BENCH.read_text().index("xrep_steer")


def test_held_sweep_measures_the_dac_at_the_mirror_level():
    text = HELD.read_text()
    assert "let id_all = i(vlevel)" in text
    assert any(line.split()[:3] == ["vlevel", "vdd", "ihold"] for line in text.splitlines())
    assert any(line.split() == ["fcopy", "idac", "0", "vlevel", "1"] for line in text.splitlines())
    xdac = [line for line in text.replace("\n+", " ").splitlines() if line.startswith("xdac")]
    assert xdac[0].split()[-4] == "ihold"


# ==============================================================================
# Table of the full sweep
# ==============================================================================

def collect(folder):
    script = Path(__file__).parent.parent / "scripts" / "collect_inl_sweep.py"
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)


def test_sweep_table_has_a_row_a_sample_in_order(tmp_path):
    for sample in (10, 2):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "dac_inl.txt").write_text((CASES / "dac_inl_bent.txt").read_text())
    done = collect(tmp_path)
    assert done.returncode == 0
    lines = done.stdout.splitlines()[1:]
    assert [int(line.split()[0]) for line in lines] == [2, 10]
    assert [float(word) for word in lines[0].split()[1:4]] == [0.5, 0.0, 0.5]
    assert int(lines[0].split()[4]) == 100
    assert float(lines[0].split()[5]) == 0.5
    assert int(lines[0].split()[6]) == 100


def test_sweep_table_fails_on_a_garbled_or_missing_sample(tmp_path):
    assert collect(tmp_path).returncode != 0
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "dac_inl.txt").write_text((CASES / "dac_inl_garbled.txt").read_text())
    assert collect(tmp_path).returncode != 0
