# ==============================================================================
# test_bank_bench.py: bank admittance, worst code and ngspice rows
# ==============================================================================
import math

import pytest

from khuren.benches import bank
from khuren.measure.bank import admittance, capacitance, parallel_resistance, quality, rows, worst
from khuren.measure.edges import MeasurementError

FREQUENCY = 4e9
OMEGA = 2 * math.pi * FREQUENCY


def port_currents(y, drive=1.0):
    """Source branch currents, as ngspice gives them, of a load y across the ports."""
    into_p = y * drive
    return -into_p, into_p


def row(code, current_p, current_n):
    return f"row {code} {current_p.real:.9g} {current_p.imag:.9g} {current_n.real:.9g} {current_n.imag:.9g}"


# ------------------------------------------------------------------ admittance

@pytest.mark.parametrize("drive", [1.0, 0.2])
def test_parallel_rc_gives_its_own_q_and_resistance(drive):
    resistance, cap = 5e3, 200e-15
    y = admittance(*port_currents(1 / resistance + 1j * OMEGA * cap, drive), drive)
    assert quality(y) == pytest.approx(OMEGA * resistance * cap, rel=1e-12)
    assert parallel_resistance(y) == pytest.approx(resistance, rel=1e-12)
    assert capacitance(y, FREQUENCY) == pytest.approx(cap, rel=1e-12)


def test_swapped_current_sign_is_refused():
    current_p, current_n = port_currents(1 / 5e3 + 1j * OMEGA * 200e-15)
    with pytest.raises(MeasurementError):
        quality(admittance(-current_p, -current_n))


def test_common_mode_current_leaves_the_differential_admittance():
    current_p, current_n = port_currents(1 / 5e3 + 1j * OMEGA * 200e-15)
    shared = 3e-4 + 2e-3j
    assert parallel_resistance(admittance(current_p + shared, current_n + shared)) == pytest.approx(5e3)


# ------------------------------------------------------------------ worst code

@pytest.mark.parametrize("values", [[50.0, 41.0, 60.0, 45.0], [45.0, 60.0, 41.0, 50.0]])
def test_worst_finds_the_smallest_in_either_order(values):
    code, value = worst(dict(enumerate(values)))
    assert value == 41.0
    assert values[code] == 41.0


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({0: 50.0, 1: float("nan")})


# ------------------------------------------------------------------ ngspice rows

def test_rows_read_every_code():
    log = "\n".join(["Circuit: * bank", *(row(code, *port_currents(1e-4 + 1e-2j * (code + 1))) for code in range(4)),
                     "Note: Simulation executed from .control section"])
    table = rows(log, range(4))
    assert sorted(table) == [0, 1, 2, 3]
    assert admittance(*table[2]) == pytest.approx(1e-4 + 3e-2j)


@pytest.mark.parametrize("log", [
    "",
    "\n".join(row(code, 1e-4 + 1e-2j, -1e-4 - 1e-2j) for code in range(3)),
    "\n".join(row(code, 1e-4 + 1e-2j, -1e-4 - 1e-2j) for code in range(4)).replace("row 2 ", "row 2 nan "),
    "\n".join([row(code, 1e-4 + 1e-2j, -1e-4 - 1e-2j) for code in range(4)] + ["row 3 1 2 3 4"]),
    "\n".join(row(code, 1e-4 + 1e-2j, -1e-4 - 1e-2j) for code in range(4)).replace("row 1 ", "row 1.5 "),
])
def test_missing_or_garbled_output_raises(log):
    with pytest.raises(MeasurementError):
        rows(log, range(4))


# ------------------------------------------------------------------ deck

@pytest.mark.parametrize("name, lines", [("coarse", 6), ("fine", 7)])
def test_deck_drives_every_code_line(name, lines):
    text = bank.deck(name, "* header", "* netlist")
    cell = bank.BANKS[name]["cell"]
    letter = bank.BANKS[name]["line"]
    assert f"while code < {2 ** lines}" in text
    assert all(f"alter V{letter}{bit} dc" in text for bit in range(lines))
    assert f"alter V{letter}{lines} " not in text
    assert f" vdd 0 {cell}\n" in text
