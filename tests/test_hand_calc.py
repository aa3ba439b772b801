# Hand sizing against the netlist

import os
import re
import textwrap
from dataclasses import astuple, dataclass, fields
from pathlib import Path

import numpy as np
import pytest

from tayfin import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DOCUMENT = ROOT / "doc" / "ctle_hand_sizing.rst"
DECK = CASES / "ctle_hand_tt.sp"
HAND = ROOT / "tests" / "cases" / "ctle_hand.sizes.toml"
AC_DATA = "ctle_hand_tt_ac.txt"

RESULTS_TABLE = "Hand-calculated figures"
OPERATING_TABLE = "Operating point at tt 27 C"
TYPICAL = "tt 27 C"

GAIN_TOLERANCE_DB = 0.5
ZERO_TOLERANCE = 0.20
POLE_TOLERANCE = 0.20
OPERATING_TOLERANCE = 0.02

# Above 3 GHz the response departs from one zero and two poles. On the netlist, a band
# reaching 10 GHz moved the fitted output pole up by 7 percent.
FIT_LOW = 1e6
FIT_HIGH = 3e9

# Map results rows of the typical column to response fields, with their scale
RESULTS_ROWS = {
    "gain_db": ("DC gain (dB)", 1.0),
    "zero": ("Zero (MHz)", 1e6),
    "pole": ("Degeneration pole (MHz)", 1e6),
    "output_pole": ("Output pole (GHz)", 1e9),
}

# Map document rows to the names the deck prints
OPERATING_ROWS = {
    "Pair drain current (mA)": ("pair_id", 1e3),
    "Pair gm (mS)": ("pair_gm", 1e3),
    "Pair gmb (mS)": ("pair_gmb", 1e3),
    "Pair gds (mS)": ("pair_gds", 1e3),
    "Pair VGS (V)": ("pair_vgs", 1.0),
    "Pair VSB (V)": ("pair_vsb", 1.0),
    "Pair VDS (V)": ("pair_vds", 1.0),
    "Pair VDSAT (V)": ("pair_vdsat", 1.0),
    "Pair drain capacitance (fF)": ("pair_cdrain", 1e15),
    "Tail gm (mS)": ("tail_gm", 1e3),
    "Tail gds (mS)": ("tail_gds", 1e3),
    "Tail VDS (V)": ("tail_vds", 1.0),
    "Tail VDSAT (V)": ("tail_vdsat", 1.0),
    "Supply current (mA)": ("supply_current", 1e3),
    "Output common mode (V)": ("output_cm", 1.0),
}


class HandCalcError(Exception):
    pass


@dataclass(frozen=True)
class Response:
    gain_db: float
    zero: float
    pole: float
    output_pole: float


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
    return spice.number(table[row].get(column, ""), f"row '{row}', column '{column}'", HandCalcError)


def predictions(text: str) -> Response:
    table = read_table(text, RESULTS_TABLE)
    return Response(**{field: table_number(table, row, TYPICAL) * scale
                       for field, (row, scale) in RESULTS_ROWS.items()})


def documented_operating_point(text: str) -> dict[str, float]:
    table = read_table(text, OPERATING_TABLE)
    unknown = [row for row in table if row not in OPERATING_ROWS]
    if unknown:
        raise HandCalcError(f"the deck prints no figure for row '{unknown[0]}'")
    return {row: table_number(table, row, "Value") for row in OPERATING_ROWS}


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

    # Run batch ngspice on one thread; the deck reads its own models
    print(f"running ngspice on {netlist} in {folder}")
    try:
        log = spice.run_deck(folder, deck_text, "set num_threads=1\n", DECK.name)
    except spice.SimulationError as error:
        raise HandCalcError(str(error)) from None

    # Read the printed operating point
    figures = spice.read_figures(log, HandCalcError)

    # Read the AC sweep
    data_path = folder / AC_DATA
    if not data_path.is_file():
        raise HandCalcError(f"ngspice wrote no {AC_DATA} in {folder}")
    data = np.loadtxt(data_path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise HandCalcError(f"{data_path} does not hold a complete AC sweep")
    return figures, data[:, 0], data[:, 1] + 1j * data[:, 2]


def fit_zero(frequency: np.ndarray, response: np.ndarray,
             low: float = FIT_LOW, high: float = FIT_HIGH) -> tuple[float, float, float]:
    """Zero, degeneration pole and output pole of H0 (1 + s/wz) / ((1 + s/wp)(1 + s/wo))."""
    selected = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(selected) < 10:
        raise HandCalcError("too few points to fit the zero")

    # Solve |H/H0|^2 (1 + a x + b x^2) = 1 + c x by least squares, with x = (f / 1 GHz)^2,
    # a = 1/fp^2 + 1/fo^2, b = 1/(fp fo)^2 and c = 1/fz^2
    ratio = np.abs(response[selected] / response[0]) ** 2
    square = (frequency[selected] / 1e9) ** 2
    matrix = np.column_stack([ratio * square, ratio * square ** 2, -square])
    total, product, inverse_zero = np.linalg.lstsq(matrix, 1 - ratio, rcond=None)[0]
    discriminant = total ** 2 - 4 * product
    if inverse_zero <= 0 or total <= 0 or product <= 0 or discriminant < 0:
        raise HandCalcError("the response has no real zero and two real poles in the fitted band")

    # Take the lower pole as the degeneration pole
    root = np.sqrt(discriminant)
    zero = 1e9 / np.sqrt(inverse_zero)
    pole = 1e9 / np.sqrt((total + root) / 2)
    output_pole = 1e9 / np.sqrt((total - root) / 2)
    if zero >= pole:
        raise HandCalcError(f"the zero ({zero / 1e6:.1f} MHz) is not below the degeneration pole "
                            f"({pole / 1e6:.1f} MHz), so the response lags")
    return zero, pole, output_pole


def measure(frequency: np.ndarray, response: np.ndarray) -> Response:
    if not np.isclose(frequency[0], 1e3):
        raise HandCalcError(f"the sweep starts at {frequency[0]:g} Hz, not 1 kHz")
    if response[0].real <= 0:
        raise HandCalcError("outp must be in phase with inp")
    zero, pole, output_pole = fit_zero(frequency, response)
    return Response(20 * np.log10(abs(response[0])), zero, pole, output_pole)


def relative_miss(label: str, documented: float, simulated: float, tolerance: float) -> str | None:
    if not (np.isfinite(documented) and np.isfinite(simulated)) or simulated == 0:
        raise HandCalcError(f"{label}: cannot compare {documented} with {simulated}")
    error = documented / simulated - 1
    if abs(error) > tolerance:
        return (f"{label}: document {documented:.4g}, run {simulated:.4g} "
                f"({100 * error:+.1f} percent, limit {100 * tolerance:g})")
    return None


def misses(predicted: Response, simulated: Response) -> list[str]:
    found = []
    if abs(predicted.gain_db - simulated.gain_db) > GAIN_TOLERANCE_DB:
        found.append(f"DC gain {predicted.gain_db:.2f} dB predicted, "
                     f"{simulated.gain_db:.2f} dB simulated")
    for field, tolerance in (("zero", ZERO_TOLERANCE), ("pole", POLE_TOLERANCE),
                             ("output_pole", POLE_TOLERANCE)):
        miss = relative_miss(RESULTS_ROWS[field][0], getattr(predicted, field),
                             getattr(simulated, field), tolerance)
        if miss:
            found.append(miss)
    return found


def operating_misses(documented: dict[str, float], figures: dict[str, float]) -> list[str]:
    found = []
    for row, value in documented.items():
        name, scale = OPERATING_ROWS[row]
        if name not in figures:
            raise HandCalcError(f"the run printed no {name}")
        miss = relative_miss(row, value, figures[name] * scale, OPERATING_TOLERANCE)
        if miss:
            found.append(miss)
    return found


# Document tables

def test_document_predictions_parse():
    predicted = predictions(DOCUMENT.read_text())
    print(f"document: DC gain {predicted.gain_db} dB, zero {predicted.zero / 1e6} MHz, "
          f"poles {predicted.pole / 1e6} MHz and {predicted.output_pole / 1e9} GHz")
    assert all(np.isfinite(getattr(predicted, field.name)) for field in fields(Response))
    assert 0 < predicted.zero < predicted.pole < predicted.output_pole

    documented = documented_operating_point(DOCUMENT.read_text())
    print(f"document: {len(documented)} operating point rows")
    assert list(documented) == list(OPERATING_ROWS)
    assert all(np.isfinite(value) for value in documented.values())


def test_reference_tables_parse():
    text = (CASES / "hand_tables_reference.rst").read_text()
    assert astuple(predictions(text)) == pytest.approx((2.19, 282.9e6, 1170e6, 4.29e9))
    documented = documented_operating_point(text)
    assert documented["Pair gmb (mS)"] == 2.80
    assert documented["Tail VDSAT (V)"] == 0.180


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


@pytest.mark.parametrize("row", ["Degeneration pole (MHz)", "Output pole (GHz)"])
def test_missing_pole_row_fails(row):
    text = (CASES / "hand_tables_reference.rst").read_text()
    text = "\n".join(line for line in text.splitlines() if row not in line)
    with pytest.raises(HandCalcError, match="is missing"):
        predictions(text)


def test_stray_text_between_columns_fails():
    text = (CASES / "hand_table_garbled.rst").read_text().replace("4.O7", "4.07")
    text = text.replace("158.6    209.7", "158.6   x209.7")
    with pytest.raises(HandCalcError, match="text between columns"):
        predictions(text)


def test_operating_row_without_a_figure_fails():
    text = (CASES / "hand_tables_reference.rst").read_text()
    text = text.replace("   Tail VDSAT (V)                   0.180\n",
                        "   Tail VDSAT (V)                   0.180\n"
                        "   Tail VGS (V)                     0.7\n")
    with pytest.raises(HandCalcError, match="no figure for row 'Tail VGS"):
        documented_operating_point(text)


def test_missing_operating_row_fails():
    text = (CASES / "hand_tables_reference.rst").read_text()
    text = "\n".join(line for line in text.splitlines() if "Pair gds" not in line)
    with pytest.raises(HandCalcError, match="row 'Pair gds \\(mS\\)' is missing"):
        documented_operating_point(text)


def test_garbled_operating_value_fails():
    text = (CASES / "hand_tables_reference.rst").read_text().replace("46.9", "4G.9")
    with pytest.raises(HandCalcError, match="not a number"):
        documented_operating_point(text)


# Fit

def lead_lag(frequency, zero, *poles):
    s = 1j * frequency
    response = 1.6 * (1 + s / zero)
    for pole in poles:
        response = response / (1 + s / pole)
    return response


@pytest.mark.parametrize("zero,poles", [
    (150e6, (500e6, 4.5e9)),
    (150e6, (4.5e9, 500e6)),
    (275e6, (1.05e9, 4.4e9)),
    (275e6, (4.4e9, 1.05e9)),
])
def test_fit_recovers_known_zero_and_poles(zero, poles):
    frequency = np.logspace(3, 10, 351)
    found = fit_zero(frequency, lead_lag(frequency, zero, *poles))
    print(f"fit: zero {found[0] / 1e6:.2f} MHz, poles {found[1] / 1e6:.1f} MHz, "
          f"{found[2] / 1e9:.3f} GHz")
    assert found == pytest.approx((zero, min(poles), max(poles)), rel=1e-3)


def test_fit_refuses_flat_response():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(HandCalcError):
        fit_zero(frequency, np.full(frequency.shape, 1.6 + 0j))


def test_fit_refuses_lag_response():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(HandCalcError, match="lags") as caught:
        fit_zero(frequency, lead_lag(frequency, 500e6, 150e6, 4.5e9))
    print(f"  {caught.value}")


def test_fit_takes_a_zero_just_below_the_pole_only():
    frequency = np.logspace(3, 10, 351)
    zero, pole, _ = fit_zero(frequency, lead_lag(frequency, 490e6, 500e6, 4.5e9))
    assert zero < pole
    with pytest.raises(HandCalcError, match="lags"):
        fit_zero(frequency, lead_lag(frequency, 510e6, 500e6, 4.5e9))


def test_fit_refuses_too_few_points():
    frequency = np.logspace(3, 10, 15)
    with pytest.raises(HandCalcError, match="too few points"):
        fit_zero(frequency, lead_lag(frequency, 275e6, 1.05e9, 4.4e9))


def test_inverted_response_fails():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(HandCalcError, match="in phase"):
        measure(frequency, -lead_lag(frequency, 275e6, 1.05e9, 4.4e9))


def test_sweep_must_start_at_1_khz():
    frequency = np.logspace(4, 10, 301)
    with pytest.raises(HandCalcError, match="not 1 kHz"):
        measure(frequency, lead_lag(frequency, 275e6, 1.05e9, 4.4e9))


# Limits

REFERENCE = Response(4.07, 158.6e6, 528e6, 4.58e9)


def simulated_with(field: str, value: float) -> Response:
    values = {item.name: getattr(REFERENCE, item.name) for item in fields(Response)}
    values[field] = value
    return Response(**values)


@pytest.mark.parametrize("step,passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_gain_limit_just_inside_and_past(step, passes):
    found = misses(REFERENCE, simulated_with("gain_db", REFERENCE.gain_db + step))
    print(f"  {step:+} dB: {found}")
    assert len(found) == (0 if passes else 1)


@pytest.mark.parametrize("field,tolerance", [("zero", ZERO_TOLERANCE), ("pole", POLE_TOLERANCE),
                                             ("output_pole", POLE_TOLERANCE)])
@pytest.mark.parametrize("step,passes", [(-0.01, True), (0.01, False)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_frequency_limits_just_inside_and_past(field, tolerance, step, passes, side):
    # The document's figure over the simulated one is 1 + side (tolerance + step)
    ratio = 1 + side * (tolerance + step)
    found = misses(REFERENCE, simulated_with(field, getattr(REFERENCE, field) / ratio))
    print(f"  {field} ratio {ratio:.2f}: {found}")
    assert len(found) == (0 if passes else 1)
    if not passes:
        assert found[0].startswith(RESULTS_ROWS[field][0])


@pytest.mark.parametrize("field", ["zero", "pole", "output_pole"])
def test_frequency_limits_far_past(field):
    for ratio in (0.5, 2.0):
        found = misses(REFERENCE, simulated_with(field, getattr(REFERENCE, field) / ratio))
        assert len(found) == 1


@pytest.mark.parametrize("step,passes", [(-0.001, True), (0.001, False)], ids=["inside", "past"])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_operating_limit_just_inside_and_past(step, passes, side):
    documented = documented_operating_point((CASES / "hand_tables_reference.rst").read_text())
    exact = {OPERATING_ROWS[row][0]: value / OPERATING_ROWS[row][1]
             for row, value in documented.items()}
    assert operating_misses(documented, exact) == []

    # Move one printed figure at a time
    ratio = 1 + side * (OPERATING_TOLERANCE + step)
    for row, value in documented.items():
        name, scale = OPERATING_ROWS[row]
        figures = dict(exact, **{name: value / ratio / scale})
        found = operating_misses(documented, figures)
        assert len(found) == (0 if passes else 1), f"{row}: {found}"
        if not passes:
            assert found[0].startswith(row)
    print(f"  ratio {ratio:.3f}: {len(documented)} rows {'pass' if passes else 'fail'} alone")


def test_missing_printed_figure_fails():
    documented = documented_operating_point((CASES / "hand_tables_reference.rst").read_text())
    figures = {name: documented[row] / scale for row, (name, scale) in OPERATING_ROWS.items()}
    del figures["tail_vds"]
    with pytest.raises(HandCalcError, match="printed no tail_vds"):
        operating_misses(documented, figures)


def test_zero_figure_cannot_be_compared():
    with pytest.raises(HandCalcError, match="cannot compare"):
        relative_miss("Pair gds (mS)", 0.25, 0.0, OPERATING_TOLERANCE)


# Runs

@pytest.fixture(scope="module")
def netlist_run(tmp_path_factory):
    # the hand sizing is no longer the committed block, so its own schematic is drawn and netlisted here
    from tayfin import kits, offset_check, sizes

    hand = sizes.read(HAND)
    folder = tmp_path_factory.mktemp("hand_netlist")
    drawing = offset_check.write_schematic(hand, folder / "ctle.sch", str(HAND.relative_to(ROOT)))
    netlist = offset_check.write_netlist(kits.kit("sky130"), hand, drawing, ROOT)
    return run_deck(netlist, tmp_path_factory.mktemp("hand_tt"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandCalcError, match="not found"):
        run_deck(tmp_path / "absent" / "ctle.spice", tmp_path / "run")


def test_broken_netlist_fails(tmp_path):
    with pytest.raises(HandCalcError, match="ngspice failed"):
        run_deck(CASES / "ctle_broken.spice", tmp_path / "run")


def test_hand_calc_holds_on_netlist(netlist_run):
    _, frequency, response = netlist_run
    predicted = predictions(DOCUMENT.read_text())
    simulated = measure(frequency, response)
    for label, item in (("netlist", simulated), ("document", predicted)):
        print(f"{label}: DC gain {item.gain_db:.2f} dB, zero {item.zero / 1e6:.1f} MHz, "
              f"degeneration pole {item.pole / 1e6:.0f} MHz, output pole {item.output_pole / 1e9:.2f} GHz")

    found = misses(predicted, simulated)
    assert not found, "; ".join(found)


def test_operating_point_matches_document(netlist_run):
    figures, _, _ = netlist_run
    documented = documented_operating_point(DOCUMENT.read_text())
    for row, value in documented.items():
        name, scale = OPERATING_ROWS[row]
        print(f"{row}: document {value}, run {figures.get(name, float('nan')) * scale:.4g}")
    found = operating_misses(documented, figures)
    assert not found, "; ".join(found)
