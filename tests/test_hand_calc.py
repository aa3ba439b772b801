# Hand sizing against the netlist

import os
import re
import subprocess
import textwrap
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DOCUMENT = ROOT / "doc" / "ctle_hand_sizing.rst"
DECK = CASES / "ctle_hand_tt.sp"
NETLIST = ROOT / "build" / "netlist" / "ctle.spice"
AC_DATA = "ctle_hand_tt_ac.txt"

RESULTS_TABLE = "Hand-calculated figures"
OPERATING_TABLE = "Operating point at tt 27 C"
TYPICAL = "tt 27 C"

GAIN_TOLERANCE_DB = 0.5
ZERO_TOLERANCE = 0.20
OPERATING_TOLERANCE = 0.02
NGSPICE_SECONDS = 300

# Map document rows to the names the deck prints
OPERATING_ROWS = {
    "Pair drain current (mA)": ("pair_id", 1e3),
    "Pair gm (mS)": ("pair_gm", 1e3),
    "Supply current (mA)": ("supply_current", 1e3),
    "Output common mode (V)": ("output_cm", 1.0),
}


class HandCalcError(Exception):
    pass


def read_table(text: str, title: str) -> dict[str, dict[str, str]]:
    lines = text.splitlines()
    directive = f".. table:: {title}"
    starts = [index for index, line in enumerate(lines) if line.strip() == directive]
    if len(starts) != 1:
        raise HandCalcError(f"expected one table '{title}', found {len(starts)}")

    # Collect the indented block below the directive
    block = []
    for line in lines[starts[0] + 1:]:
        if line.strip() and not line.startswith((" ", "\t")):
            break
        block.append(line)
    rows = [line.rstrip() for line in textwrap.dedent("\n".join(block)).splitlines() if line.strip()]
    borders = [index for index, row in enumerate(rows) if set(row) <= {"=", " "}]
    if len(borders) != 3 or borders[0] != 0 or borders[2] != len(rows) - 1:
        raise HandCalcError(f"table '{title}' is not a simple table with a header")

    # Take the column spans from the top border
    spans = [match.span() for match in re.finditer(r"=+", rows[0])]
    if len(spans) < 2:
        raise HandCalcError(f"table '{title}' has fewer than two columns")
    for border in borders[1:]:
        if [match.span() for match in re.finditer(r"=+", rows[border])] != spans:
            raise HandCalcError(f"table '{title}' has uneven borders")

    def cells(row: str) -> list[str]:
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if row[end:start].strip():
                raise HandCalcError(f"table '{title}' has text between columns: {row!r}")
        bounds = [start for start, _ in spans] + [None]
        return [row[bounds[i]:bounds[i + 1]].strip() for i in range(len(spans))]

    if borders[1] != borders[0] + 2:
        raise HandCalcError(f"table '{title}' needs a one-line header")
    header = cells(rows[borders[0] + 1])
    table = {}
    for row in rows[borders[1] + 1:borders[2]]:
        values = cells(row)
        if not values[0]:
            raise HandCalcError(f"table '{title}' has a row without a label: {row!r}")
        table[values[0]] = dict(zip(header[1:], values[1:]))
    return table


def table_number(table: dict[str, dict[str, str]], row: str, column: str) -> float:
    if row not in table:
        raise HandCalcError(f"row '{row}' is missing")
    text = table[row].get(column, "")
    try:
        value = float(text)
    except ValueError:
        raise HandCalcError(f"row '{row}', column '{column}' holds {text!r}, not a number") from None
    if not np.isfinite(value):
        raise HandCalcError(f"row '{row}', column '{column}' is not finite")
    return value


def predictions(text: str) -> tuple[float, float]:
    table = read_table(text, RESULTS_TABLE)
    return (table_number(table, "DC gain (dB)", TYPICAL),
            table_number(table, "Zero (MHz)", TYPICAL) * 1e6)


def run_deck(netlist: Path, folder: Path) -> tuple[dict[str, float], np.ndarray, np.ndarray]:
    if not netlist.is_file():
        raise HandCalcError(f"netlist {netlist} not found; run 'make netlist' first")
    if not os.environ.get("PDK_ROOT"):
        raise HandCalcError("PDK_ROOT is not set")

    # Point the deck at the netlist under test
    deck_text, count = re.subn(r"(?m)^\.include \S*ctle\.spice$", f".include {netlist}",
                               DECK.read_text())
    if count != 1:
        raise HandCalcError(f"{DECK.name} has no single include of ctle.spice")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK.name
    deck.write_text(deck_text)

    # Run batch ngspice on one thread
    print(f"running ngspice on {netlist} in {folder}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise HandCalcError(f"ngspice failed (exit {result.returncode}) in {folder}: "
                            + "; ".join(errors[:3]))

    # Read the printed operating point
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))

    # Read the AC sweep
    data_path = folder / AC_DATA
    if not data_path.is_file():
        raise HandCalcError(f"ngspice wrote no {AC_DATA} in {folder}")
    data = np.loadtxt(data_path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise HandCalcError(f"{data_path} does not hold a complete AC sweep")
    return figures, data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit_zero(frequency: np.ndarray, response: np.ndarray,
             low: float = 1e6, high: float = 250e6) -> tuple[float, float]:
    # Solve |H/H0|^2 (1 + (f/fp)^2) = 1 + (f/fz)^2 by least squares, linear in 1/fz^2 and 1/fp^2
    selected = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(selected) < 10:
        raise HandCalcError("too few points to fit the zero")
    ratio = np.abs(response[selected] / response[0]) ** 2
    square = frequency[selected] ** 2
    matrix = np.column_stack([square, -ratio * square])
    inverse_zero, inverse_pole = np.linalg.lstsq(matrix, ratio - 1, rcond=None)[0]
    if inverse_zero <= 0 or inverse_pole <= 0:
        raise HandCalcError("the response has no zero below a pole in the fitted band")
    return 1 / np.sqrt(inverse_zero), 1 / np.sqrt(inverse_pole)


def misses(predicted_gain: float, predicted_zero: float,
           gain: float, zero: float) -> list[str]:
    found = []
    if abs(predicted_gain - gain) > GAIN_TOLERANCE_DB:
        found.append(f"DC gain {predicted_gain:.2f} dB predicted, {gain:.2f} dB simulated")
    if abs(predicted_zero / zero - 1) > ZERO_TOLERANCE:
        found.append(f"zero {predicted_zero / 1e6:.1f} MHz predicted, "
                     f"{zero / 1e6:.1f} MHz simulated")
    return found


@pytest.fixture(scope="module")
def netlist_run(tmp_path_factory):
    return run_deck(NETLIST, tmp_path_factory.mktemp("hand_tt"))


def test_document_predictions_parse():
    gain, zero = predictions(DOCUMENT.read_text())
    print(f"document: DC gain {gain} dB, zero {zero / 1e6} MHz")


def test_missing_table_fails():
    text = DOCUMENT.read_text().replace(f".. table:: {RESULTS_TABLE}", ".. table:: Other")
    with pytest.raises(HandCalcError, match="expected one table"):
        predictions(text)


def test_garbled_value_fails():
    text = (CASES / "hand_table_garbled.rst").read_text()
    with pytest.raises(HandCalcError, match="not a number"):
        predictions(text)


def test_missing_row_fails():
    text = (CASES / "hand_table_garbled.rst").read_text()
    text = "\n".join(line for line in text.splitlines() if "Zero (MHz)" not in line)
    text = text.replace("4.O7", "4.07")
    with pytest.raises(HandCalcError, match="row 'Zero \\(MHz\\)' is missing"):
        predictions(text)


def test_stray_text_between_columns_fails():
    text = (CASES / "hand_table_garbled.rst").read_text().replace("4.O7", "4.07")
    text = text.replace("158.6    209.7", "158.6   x209.7")
    with pytest.raises(HandCalcError, match="text between columns"):
        predictions(text)


def test_fit_recovers_known_zero_and_pole():
    frequency = np.logspace(3, 10, 351)
    s = 1j * frequency
    response = 1.6 * (1 + s / 150e6) / ((1 + s / 500e6) * (1 + s / 4.5e9))
    zero, pole = fit_zero(frequency, response)
    print(f"fit: zero {zero / 1e6:.2f} MHz, pole {pole / 1e6:.2f} MHz")
    assert zero == pytest.approx(150e6, rel=0.02)
    assert pole == pytest.approx(500e6, rel=0.05)


def test_fit_refuses_flat_response():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(HandCalcError):
        fit_zero(frequency, np.full(frequency.shape, 1.6 + 0j))


def test_tolerances_catch_just_past_each_limit():
    assert misses(4.07, 158.6e6, 4.07 - 0.49, 158.6e6) == []
    assert len(misses(4.07, 158.6e6, 4.07 - 0.51, 158.6e6)) == 1
    assert len(misses(4.07, 158.6e6, 4.07 + 0.51, 158.6e6)) == 1
    assert len(misses(4.07, 158.6e6, 4.07 + 1.5, 158.6e6)) == 1
    assert misses(4.07, 158.6e6, 4.07, 158.6e6 / 1.19) == []
    assert len(misses(4.07, 158.6e6, 4.07, 158.6e6 / 1.21)) == 1
    assert len(misses(4.07, 158.6e6, 4.07, 158.6e6 * 0.5)) == 1
    assert len(misses(4.07, 158.6e6, 4.07, 158.6e6 * 2.0)) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandCalcError, match="not found"):
        run_deck(tmp_path / "absent" / "ctle.spice", tmp_path / "run")


def test_broken_netlist_fails(tmp_path):
    with pytest.raises(HandCalcError, match="ngspice failed"):
        run_deck(CASES / "ctle_broken.spice", tmp_path / "run")


def test_hand_calc_holds_on_netlist(netlist_run):
    figures, frequency, response = netlist_run
    predicted_gain, predicted_zero = predictions(DOCUMENT.read_text())

    # Measure the DC gain and its sign at 1 kHz
    assert frequency[0] == pytest.approx(1e3)
    assert response[0].real > 0, "outp must be in phase with inp"
    gain = 20 * np.log10(abs(response[0]))
    zero, pole = fit_zero(frequency, response)
    print(f"netlist: DC gain {gain:.2f} dB, zero {zero / 1e6:.1f} MHz, pole {pole / 1e6:.1f} MHz")
    print(f"document: DC gain {predicted_gain:.2f} dB, zero {predicted_zero / 1e6:.1f} MHz")

    found = misses(predicted_gain, predicted_zero, gain, zero)
    assert not found, "; ".join(found)


def test_operating_point_matches_document(netlist_run):
    figures, _, _ = netlist_run
    table = read_table(DOCUMENT.read_text(), OPERATING_TABLE)
    found = []
    for row, (name, scale) in OPERATING_ROWS.items():
        if name not in figures:
            raise HandCalcError(f"the run printed no {name}")
        documented = table_number(table, row, "Value")
        simulated = figures[name] * scale
        print(f"{row}: document {documented}, run {simulated:.4g}")
        if abs(documented / simulated - 1) > OPERATING_TOLERANCE:
            found.append(f"{row}: document {documented}, run {simulated:.4g}")
    assert not found, "; ".join(found)
