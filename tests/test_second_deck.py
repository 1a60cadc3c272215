"""One figure of each kind in the tt_025C_1v80 Liberty, simulated again by our own decks."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases" / "second_deck"
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "build" / "lib" / f"mosaic_warden__{CORNER}.lib"
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("mw_mux2_1", "mw_einvp_1")]

# Tolerances are relative to our simulated value. A factor of 2 either way is 100% or 50% off,
# far outside every one of them. Delay and slew use the same netlist, models and measure
# points as the characteriser, so what is left is step size and interpolation. Capacitance and
# leakage follow a definition that leaves the ramp and the solver settings to the writer. Energy
# depends most on where the window ends, so it gets the widest band. Each test also checks that
# the other edge's entry, or another state's, misses our figure by more than the tolerance, so a
# swap would be caught. The three-state capacitance test cannot, and says why.
DELAY_TOLERANCE = 0.05
SLEW_TOLERANCE = 0.05
CAPACITANCE_TOLERANCE = 0.10
LEAKAGE_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.15

# A disable delay can be near 10 ps, where 5% is under one time step, so a 2 ps floor applies.
DISABLE_TOLERANCE = 0.05
DISABLE_FLOOR = 2e-12

# signoff's arcs check samples three leakage states of mw_mux2_1, and this is not one of them
LEAKAGE_STATE = {"A0": True, "A1": False, "S": True}

SLEW_AND_LOAD = [(slew, "total_output_net_capacitance")
                 for slew in ("input_net_transition", "input_transition_time")]
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURE = re.compile(r"^(\w+) =(.*)$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=")


class DeckError(Exception):
    pass


# decks

def deck_text(name, params):
    """The deck with each named .param line set to a new value."""
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    unused = set(params)
    for number, line in enumerate(lines):
        match = PARAM.match(line)
        if match and match.group(1) in params:
            lines[number] = f".param {match.group(1)} = {params[match.group(1)]:.6g}"
            unused.discard(match.group(1))
    if unused:
        raise DeckError(f"{path}: no .param line for {', '.join(sorted(unused))}")
    return "\n".join(lines) + "\n"


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DeckError(f"{source}: cannot read {line.strip()!r}") from None
    return figures


def check_log(text, source, expected):
    """Figures of an ngspice log; any error, failed measure or missing figure is a fault."""
    for line in text.splitlines():
        if "error" in line.lower() or "failed" in line.lower():
            raise DeckError(f"{source}: {line.strip()}")
    figures = read_figures(text, source)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise DeckError(f"{source}: no figure {', '.join(missing)}")
    return figures


def run_deck(name, folder, expected, **params):
    deck = folder / name
    deck.write_text(deck_text(name, params))
    environment = dict(os.environ, MOSAIC_ROOT=str(ROOT))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise DeckError(f"{DECKS / name}: ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"{DECKS / name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    return check_log(log, DECKS / name, expected)


# comparisons

def relative_error(table, simulated):
    return abs(table - simulated) / abs(simulated)


def largest(figures):
    name = max(figures, key=figures.get)
    return name, figures[name]


def least(figures):
    name = min(figures, key=figures.get)
    return name, figures[name]


def band(tolerance, floor, unit):
    return f"{tolerance:.0%} or {floor:.3g} {unit}" if floor else f"{tolerance:.0%}"


def agrees(what, table, simulated, tolerance, unit, floor=0.0):
    """Within tolerance of our figure, or within floor (in the same unit) when that is wider."""
    error = relative_error(table, simulated)
    assert error <= tolerance or abs(table - simulated) <= floor, (
        f"{what}: Liberty {table:.5g} {unit}, ngspice {simulated:.5g} {unit}, "
        f"{error:.1%} apart, tolerance {band(tolerance, floor, unit)}")


def stands_apart(what, table, simulated, tolerance, unit, floor=0.0):
    """The other edge's or state's table value must miss our figure, or a swap would pass."""
    error = relative_error(table, simulated)
    assert error > tolerance and abs(table - simulated) > floor, (
        f"{what}: Liberty {table:.5g} {unit} is within {band(tolerance, floor, unit)} of our "
        f"{simulated:.5g} {unit}, so this test cannot tell the two apart")


# Liberty

@pytest.fixture(scope="session")
def extracted():
    missing = [str(path) for path in NETLISTS if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist: {', '.join(missing)} "
                    "(run signoff extract signoff/mosaic.toml mw_mux2_1 mw_einvp_1)")


@pytest.fixture(scope="session")
def library():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY}: no Liberty file; the characteriser has not written the {CORNER} corner")
    from mosaic_warden.characterise import liberty
    return liberty.parse(LIBERTY)


def scale(text, base, source):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnum]?)" + base + r"\s*", text.lower())
    if not match:
        raise DeckError(f"{source}: cannot read the unit {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def units(library, source=LIBERTY):
    for name in ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit"):
        if name not in library.attrs:
            raise DeckError(f"{source}: the library has no {name}")
    capacitance = "".join(library.attrs["capacitive_load_unit"])
    voltage = scale(library.attrs["voltage_unit"], "v", source)
    found = {
        "time": scale(library.attrs["time_unit"], "s", source),
        "capacitance": scale(capacitance, "f", source),
        "leakage": scale(library.attrs["leakage_power_unit"], "w", source),
    }
    found["energy"] = found["capacitance"] * voltage ** 2
    return found


def only(groups, what, source):
    if len(groups) != 1:
        raise DeckError(f"{source}: {len(groups)} groups for {what}, one expected")
    return groups[0]


def cell(library, name, source=LIBERTY):
    return only(library.all("cell", name), f"cell {name}", source)


def pin(group, name, source=LIBERTY):
    return only(group.all("pin", name), f"pin {name} of {group.args[0]}", source)


def holds(expression, state, source):
    """Whether a Liberty boolean expression (a when) is true for a dict of pin levels."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() | value
        return value

    def both():
        value = differ()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            value = differ() & value
        return value

    def differ():
        value = negated()
        while peek() == "^":
            take()
            value = negated() ^ value
        return value

    def negated():
        if peek() == "!":
            take()
            return not negated()
        value = atom()
        while peek() == "'":
            take()
            value = not value
        return value

    def atom():
        token = peek()
        if token is None:
            raise DeckError(f"{source}: the expression {expression!r} ends early")
        take()
        if token == "(":
            value = either()
            if peek() != ")":
                raise DeckError(f"{source}: the expression {expression!r} has an open bracket")
            take()
            return value
        if token in ("0", "1"):
            return token == "1"
        if token in state:
            return bool(state[token])
        raise DeckError(f"{source}: cannot read {token!r} in the expression {expression!r}")

    value = either()
    if position != len(tokens):
        raise DeckError(f"{source}: cannot read the expression {expression!r}")
    return value


def applies(group, states, source):
    when = group.attrs.get("when")
    return when is None or all(holds(when, state, source) for state in states)


def arc(output, kind, related, states, source=LIBERTY, timing_type="combinational"):
    """The one timing or internal_power group from related that covers every given side state."""
    groups = [group for group in output.all(kind)
              if group.attrs.get("related_pin") == related
              and group.attrs.get("timing_type", "combinational") == timing_type
              and applies(group, states, source)]
    return only(groups, f"{kind} {timing_type} from {related} to {output.args[0]}", source)


def template(library, name, source):
    for kind in ("lu_table_template", "power_lut_template"):
        found = library.all(kind, name)
        if found:
            return found[0]
    raise DeckError(f"{source}: no table template {name}")


def table(library, group, kind, source=LIBERTY):
    """index_1 (input slew), index_2 (load) and values of a table, in the library's units."""
    found = only(group.all(kind), kind, source)
    shape = template(library, found.args[0], source) if found.args else None
    if shape is not None:
        variables = (shape.attrs.get("variable_1"), shape.attrs.get("variable_2"))
        if variables not in SLEW_AND_LOAD:
            raise DeckError(f"{source}: template {shape.args[0]} has variables {variables}, "
                            "an input slew and total_output_net_capacitance expected")
    indexes = []
    for name in ("index_1", "index_2"):
        holder = found if name in found.attrs else shape
        if holder is None or name not in holder.attrs:
            raise DeckError(f"{source}: {kind} has no {name}")
        indexes.append(holder.numbers(name)[0])
    values = found.numbers("values")
    if len(values) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in values):
        raise DeckError(f"{source}: {kind} values do not fit its {len(indexes[0])} x {len(indexes[1])} index")
    return indexes[0], indexes[1], values


def slew_table(library, group, kind, source=LIBERTY):
    """index_1 (input slew) and values of a table over input slew alone, such as a disable delay."""
    found = only(group.all(kind), kind, source)
    shape = template(library, found.args[0], source) if found.args else None
    if shape is not None:
        variables = (shape.attrs.get("variable_1"), shape.attrs.get("variable_2"))
        if variables[0] not in ("input_net_transition", "input_transition_time") or variables[1]:
            raise DeckError(f"{source}: template {shape.args[0]} has variables {variables}, "
                            "an input slew alone expected")
    holder = found if "index_1" in found.attrs else shape
    if holder is None or "index_1" not in holder.attrs:
        raise DeckError(f"{source}: {kind} has no index_1")
    index = holder.numbers("index_1")[0]
    values = found.numbers("values")
    if len(values) != 1 or len(values[0]) != len(index):
        raise DeckError(f"{source}: {kind} values do not fit its {len(index)}-entry index")
    return index, values[0]


def middle(index):
    return len(index) // 2


# tests of the helpers

def test_figures_are_read_and_other_lines_ignored():
    text = "Circuit: x\ncell_fall = 1.74E-10\ndelay  =  1.7e-10 targ=  4.5e-10 trig=  2.8e-10\n"
    assert read_figures(text, "deck.sp") == {"cell_fall": 1.74e-10}


def test_garbled_figure_names_the_deck():
    with pytest.raises(DeckError, match=r"deck\.sp: cannot read 'rise_00 ='"):
        read_figures("rise_00 = \n", "deck.sp")


def test_missing_figure_names_the_deck():
    with pytest.raises(DeckError, match=r"deck\.sp: no figure fall_energy"):
        check_log("window = 2e-09\n", "deck.sp", ["fall_energy", "window"])


def test_failed_measure_names_the_deck():
    log = " meas tran q_rise integ i(vs00) from=2e-10 to=3e-10 failed!\nrise_00 = 1e-15\n"
    with pytest.raises(DeckError, match=r"deck\.sp: meas tran q_rise"):
        check_log(log, "deck.sp", ["rise_00"])


def test_ngspice_error_names_the_deck():
    with pytest.raises(DeckError, match=r"deck\.sp: Error: &c_rise: no such variable"):
        check_log("Error: &c_rise: no such variable.\n", "deck.sp", [])


def test_missing_deck_names_the_file():
    with pytest.raises(DeckError, match=r"second_deck/nodeck\.sp: no such deck"):
        deck_text("nodeck.sp", {})


def test_deck_parameter_without_param_line_fails():
    with pytest.raises(DeckError, match=r"mux2_a0_fall\.sp: no \.param line for width"):
        deck_text("mux2_a0_fall.sp", {"width": 1.0})


def test_deck_parameters_are_set():
    text = deck_text("mux2_a0_fall.sp", {"slew": 1.5e-9, "load": 2e-14})
    assert ".param slew = 1.5e-09\n" in text
    assert ".param load = 2e-14\n" in text
    assert ".param ramp = {slew / 0.6}\n" in text


def test_just_past_the_tolerance_fails():
    agrees("delay", 1.0499, 1.0, DELAY_TOLERANCE, "ns")
    agrees("delay", 0.9501, 1.0, DELAY_TOLERANCE, "ns")
    with pytest.raises(AssertionError, match="5.0% apart"):
        agrees("delay", 1.0501, 1.0, DELAY_TOLERANCE, "ns")
    with pytest.raises(AssertionError, match="5.0% apart"):
        agrees("delay", 0.9499, 1.0, DELAY_TOLERANCE, "ns")


def test_other_edge_just_inside_the_tolerance_fails():
    stands_apart("cell_rise", 1.0501, 1.0, DELAY_TOLERANCE, "ns")
    with pytest.raises(AssertionError, match="cannot tell the two apart"):
        stands_apart("cell_rise", 1.0499, 1.0, DELAY_TOLERANCE, "ns")


def test_floor_widens_a_small_figure_only():
    floor = 2.0
    agrees("disable", 11.999, 10.0, DISABLE_TOLERANCE, "ps", floor)
    agrees("disable", 8.001, 10.0, DISABLE_TOLERANCE, "ps", floor)
    for table in (12.001, 7.999):
        with pytest.raises(AssertionError, match="tolerance 5% or 2 ps"):
            agrees("disable", table, 10.0, DISABLE_TOLERANCE, "ps", floor)

    # at 100 ps the 5% band is the wider one
    agrees("disable", 104.99, 100.0, DISABLE_TOLERANCE, "ps", floor)
    with pytest.raises(AssertionError, match="5.0% apart"):
        agrees("disable", 105.01, 100.0, DISABLE_TOLERANCE, "ps", floor)


def test_other_edge_just_inside_the_floor_fails():
    stands_apart("cell_fall", 12.001, 10.0, DISABLE_TOLERANCE, "ps", 2.0)
    stands_apart("cell_fall", 7.999, 10.0, DISABLE_TOLERANCE, "ps", 2.0)
    with pytest.raises(AssertionError, match="within 5% or 2 ps of our 10 ps"):
        stands_apart("cell_fall", 11.999, 10.0, DISABLE_TOLERANCE, "ps", 2.0)
    with pytest.raises(AssertionError, match="within 5% or 2 ps of our 10 ps"):
        stands_apart("cell_fall", 8.001, 10.0, DISABLE_TOLERANCE, "ps", 2.0)


def test_factor_of_two_fails_every_tolerance():
    for tolerance in (DELAY_TOLERANCE, SLEW_TOLERANCE, CAPACITANCE_TOLERANCE, LEAKAGE_TOLERANCE,
                      ENERGY_TOLERANCE):
        for table in (2.0, 0.5):
            with pytest.raises(AssertionError):
                agrees("figure", table, 1.0, tolerance, "")


def test_largest_and_least_in_both_orders():
    assert largest({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert largest({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert least({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert least({"b": 2.0, "a": 1.0}) == ("a", 1.0)


@pytest.mark.parametrize("expression, expected", [
    ("A0&!A1&S", True),
    ("A0 & !A1 & S", True),
    ("A0*A1'*S", True),
    ("A0 !A1 S", True),
    ("(A0|A1)&!S", False),
    ("!A0+!S", False),
    ("A0^A1", True),
    ("A1", False),
])
def test_when_expressions(expression, expected):
    assert holds(expression, LEAKAGE_STATE, "x.lib") is expected


@pytest.mark.parametrize("expression", ["A0&(A1", "A0&&", "A0&B", "A0 $ S"])
def test_garbled_when_names_the_file(expression):
    with pytest.raises(DeckError, match=r"x\.lib: "):
        holds(expression, LEAKAGE_STATE, "x.lib")


def test_units_of_a_garbled_library_name_the_file():
    from mosaic_warden.characterise import liberty

    group = liberty.Group("library", ["x"])
    group.attrs.update(time_unit="1ns", capacitive_load_unit=["1", "pf"], voltage_unit="1V",
                       leakage_power_unit="1nW")
    assert units(group, "x.lib") == pytest.approx(
        {"time": 1e-9, "capacitance": 1e-12, "leakage": 1e-9, "energy": 1e-12})
    group.attrs["time_unit"] = "1 fortnight"
    with pytest.raises(DeckError, match=r"x\.lib: cannot read the unit '1 fortnight'"):
        units(group, "x.lib")
    del group.attrs["leakage_power_unit"]
    with pytest.raises(DeckError, match=r"x\.lib: the library has no leakage_power_unit"):
        units(group, "x.lib")


def test_table_reads_its_template_and_rejects_a_bad_shape(tmp_path):
    from mosaic_warden.characterise import liberty

    text = """library (x) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (c) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) { values ("1, 2, 3", "4, 5, 6"); }
        cell_fall (delay_2x3) { index_2 ("0.002, 0.02"); values ("1, 2", "3, 4"); }
        rise_transition (delay_2x3) { values ("1, 2, 3"); }
      }
    }
  }
}
"""
    path = tmp_path / "x.lib"
    path.write_text(text)
    parsed = liberty.parse(path)
    timing = arc(pin(cell(parsed, "c", path), "X", path), "timing", "A", [{}], path)
    assert table(parsed, timing, "cell_rise", path) == ([0.01, 0.1], [0.001, 0.01, 0.1],
                                                      [[1, 2, 3], [4, 5, 6]])
    assert table(parsed, timing, "cell_fall", path)[1] == [0.002, 0.02]
    with pytest.raises(DeckError, match=r"x\.lib: rise_transition values do not fit its 2 x 3 index"):
        table(parsed, timing, "rise_transition", path)
    with pytest.raises(DeckError, match=r"x\.lib: 0 groups for fall_transition"):
        table(parsed, timing, "fall_transition", path)


def test_slew_table_reads_a_disable_table_and_rejects_a_bad_shape(tmp_path):
    from mosaic_warden.characterise import liberty

    text = """library (x) {
  lu_table_template (disable_3) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (c) {
    pin (Z) {
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        cell_rise (disable_3) { values ("1, 2, 3"); }
        cell_fall (disable_3) { index_1 ("0.02, 0.2"); values ("4, 5"); }
        rise_transition (disable_3) { values ("1, 2"); }
        fall_transition (delay_2x2) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""
    path = tmp_path / "x.lib"
    path.write_text(text)
    parsed = liberty.parse(path)
    output = pin(cell(parsed, "c", path), "Z", path)
    timing = arc(output, "timing", "TE", [{}], path, "three_state_disable")
    assert slew_table(parsed, timing, "cell_rise", path) == ([0.01, 0.1, 1.0], [1.0, 2.0, 3.0])
    assert slew_table(parsed, timing, "cell_fall", path) == ([0.02, 0.2], [4.0, 5.0])
    with pytest.raises(DeckError, match=r"x\.lib: rise_transition values do not fit its 3-entry index"):
        slew_table(parsed, timing, "rise_transition", path)
    with pytest.raises(DeckError, match=r"x\.lib: template delay_2x2 has variables"):
        slew_table(parsed, timing, "fall_transition", path)
    with pytest.raises(DeckError, match=r"x\.lib: 0 groups for timing combinational from TE to Z"):
        arc(output, "timing", "TE", [{}], path)


def test_missing_liberty_names_the_file(tmp_path):
    from mosaic_warden.characterise import liberty

    with pytest.raises(liberty.LibertyError, match="nokit.lib: no such Liberty file"):
        liberty.parse(tmp_path / "nokit.lib")


# figures

def test_delay_mux2_a0_to_x_cell_fall(library, extracted, tmp_path):
    scales = units(library)
    output = pin(cell(library, "mw_mux2_1"), "X")
    timing = arc(output, "timing", "A0", [{"S": False, "A1": False}, {"S": False, "A1": True}])
    slews, loads, values = table(library, timing, "cell_fall")
    row, column = middle(slews), middle(loads)
    slew, load = slews[row] * scales["time"], loads[column] * scales["capacitance"]
    figures = run_deck("mux2_a0_fall.sp", tmp_path, ["cell_fall_a1_0", "cell_fall_a1_1"],
                       slew=slew, load=load)

    # a delay is that of the slowest side state
    side, simulated = largest(figures)
    simulated /= scales["time"]
    where = f"mw_mux2_1 A0 to X at {slews[row]} ns, {loads[column]} pF ({side})"
    agrees(f"cell_fall of {where}", values[row][column], simulated, DELAY_TOLERANCE, "ns")
    rising = table(library, timing, "cell_rise")[2][row][column]
    stands_apart(f"cell_rise of {where}", rising, simulated, DELAY_TOLERANCE, "ns")


def test_slew_einvp_a_to_z_rise_transition(library, extracted, tmp_path):
    scales = units(library)
    output = pin(cell(library, "mw_einvp_1"), "Z")
    timing = arc(output, "timing", "A", [{"TE": True}])
    slews, loads, values = table(library, timing, "rise_transition")

    # fastest input into the heaviest load, where the output edge is the cell's own
    row, column = 0, len(loads) - 1
    slew, load = slews[row] * scales["time"], loads[column] * scales["capacitance"]
    figures = run_deck("einvp_a_fall.sp", tmp_path, ["rise_transition"], slew=slew, load=load)

    simulated = figures["rise_transition"] / scales["time"]
    where = f"mw_einvp_1 A to Z at {slews[row]} ns, {loads[column]} pF"
    agrees(f"rise_transition of {where}", values[row][column], simulated, SLEW_TOLERANCE, "ns")
    falling = table(library, timing, "fall_transition")[2][row][column]
    stands_apart(f"fall_transition of {where}", falling, simulated, SLEW_TOLERANCE, "ns")


def test_three_state_disable_einvp_te_to_z(library, extracted, tmp_path):
    scales = units(library)
    output = pin(cell(library, "mw_einvp_1"), "Z")
    timing = arc(output, "timing", "TE", [{"A": False}, {"A": True}],
                 timing_type="three_state_disable")
    slews, rising = slew_table(library, timing, "cell_rise")
    fall_slews, falling = slew_table(library, timing, "cell_fall")
    if fall_slews != slews:
        raise DeckError(f"{LIBERTY}: cell_rise and cell_fall of the mw_einvp_1 disable arc "
                        "have different slews")
    row = middle(slews)
    figures = run_deck("einvp_disable.sp", tmp_path, ["cell_rise", "cell_fall"],
                       slew=slews[row] * scales["time"])

    floor = DISABLE_FLOOR / scales["time"]
    where = f"mw_einvp_1 TE to Z disable at {slews[row]} ns"
    tables = {"cell_rise": rising[row], "cell_fall": falling[row]}
    for kind, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        simulated = figures[kind] / scales["time"]
        agrees(f"{kind} of {where}", tables[kind], simulated, DISABLE_TOLERANCE, "ns", floor)
        stands_apart(f"{other} of {where}", tables[other], simulated, DISABLE_TOLERANCE, "ns",
                     floor)

        # a table off by a factor of 2 either way
        for factor in (2.0, 0.5):
            with pytest.raises(AssertionError):
                agrees(f"{factor} x {kind} of {where}", factor * simulated, simulated,
                       DISABLE_TOLERANCE, "ns", floor)


def slowest_slew(library, group):
    """The largest input slew of a cell's timing tables, where a pin's charge has settled."""
    slews = []
    for output in group.all("pin"):
        for timing in output.all("timing"):
            if timing.attrs.get("timing_type", "combinational") != "combinational":
                continue
            for kind in ("cell_rise", "cell_fall"):
                if timing.all(kind):
                    slews += table(library, timing, kind)[0]
    if not slews:
        raise DeckError(f"{LIBERTY}: cell {group.args[0]} has no delay tables")
    return max(slews)


def compare_capacitance(what, group, rise, fall, tolerance):
    """capacitance against the larger ramp, rise_ and fall_capacitance against their own."""
    if "capacitance" not in group.attrs:
        raise DeckError(f"{LIBERTY}: {what} has no capacitance")
    expected = {"capacitance": max(rise, fall), "rise_capacitance": rise, "fall_capacitance": fall}
    for name, simulated in expected.items():
        if name in group.attrs:
            agrees(f"{name} of {what}", float(group.attrs[name]), simulated, tolerance, "pF")
    return float(group.attrs["capacitance"])


def test_capacitance_takes_the_larger_ramp_in_both_orders():
    from mosaic_warden.characterise import liberty

    group = liberty.Group("pin", ["S"])
    group.attrs["capacitance"] = "2.0"
    compare_capacitance("S", group, 2.0, 1.0, CAPACITANCE_TOLERANCE)
    compare_capacitance("S", group, 1.0, 2.0, CAPACITANCE_TOLERANCE)
    group.attrs["capacitance"] = "1.0"
    with pytest.raises(AssertionError, match="capacitance of S: Liberty 1 pF, ngspice 2 pF"):
        compare_capacitance("S", group, 1.0, 2.0, CAPACITANCE_TOLERANCE)
    del group.attrs["capacitance"]
    with pytest.raises(DeckError, match="tt_025C_1v80.lib: S has no capacitance"):
        compare_capacitance("S", group, 1.0, 2.0, CAPACITANCE_TOLERANCE)


def test_pin_capacitance_mux2_s(library, extracted, tmp_path):
    scales = units(library)
    mux = cell(library, "mw_mux2_1")
    slew = slowest_slew(library, mux)
    states = ["00", "01", "10", "11"]
    names = [f"{edge}_{state}" for edge in ("rise", "fall") for state in states]
    figures = run_deck("mux2_s_cap.sp", tmp_path, names, slew=slew * scales["time"])
    figures = {name: value / scales["capacitance"] for name, value in figures.items() if name in names}

    # largest over the states of A0 and A1
    rise = largest({name: figures[name] for name in names if name.startswith("rise")})
    fall = largest({name: figures[name] for name in names if name.startswith("fall")})
    what = f"mw_mux2_1 S at a {slew} ns ramp (A0 A1 = {rise[0][-2:]} rising, {fall[0][-2:]} falling)"
    table_value = compare_capacitance(what, pin(mux, "S"), rise[1], fall[1], CAPACITANCE_TOLERANCE)

    # Rise and fall agree within 0.2% at this ramp, so no edge can be told from the other. A
    # characteriser that kept the wrong state of A0 and A1 is caught instead.
    state, smallest = least({name: figures[name] for name in names if name.startswith("rise")})
    stands_apart(f"capacitance of mw_mux2_1 S against the rise of state {state[-2:]}",
                 table_value, smallest, CAPACITANCE_TOLERANCE, "pF")


def test_three_state_capacitance_einvp_z(library, extracted, tmp_path):
    scales = units(library)
    inverter = cell(library, "mw_einvp_1")
    output = pin(inverter, "Z")
    if "three_state" not in output.attrs:
        raise DeckError(f"{LIBERTY}: pin Z of mw_einvp_1 has no three_state")
    slew = slowest_slew(library, inverter)
    names = ["rise_a0", "fall_a0", "rise_a1", "fall_a1"]
    figures = run_deck("einvp_z_cap.sp", tmp_path, names, slew=slew * scales["time"])
    figures = {name: figures[name] / scales["capacitance"] for name in names}

    # The two ramps and the two states of A lie within 10% of one another, so a swapped edge or
    # state goes unnoticed here. A wrong scale or a driver left on is caught.
    rise = largest({name: figures[name] for name in names if name.startswith("rise")})
    fall = largest({name: figures[name] for name in names if name.startswith("fall")})
    what = f"mw_einvp_1 Z with TE low at a {slew} ns ramp"
    compare_capacitance(what, output, rise[1], fall[1], CAPACITANCE_TOLERANCE)


def leakage_group(group, state):
    found = [leakage for leakage in group.all("leakage_power")
             if "when" in leakage.attrs and holds(leakage.attrs["when"], state, LIBERTY)]
    return only(found, f"leakage_power of {group.args[0]} in state {state}", LIBERTY)


def state_key(state):
    return "".join("1" if state[name] else "0" for name in ("A0", "A1", "S"))


def test_leakage_mux2_unsampled_state(library, extracted, tmp_path):
    scales = units(library)
    mux = cell(library, "mw_mux2_1")
    figures = run_deck("mux2_leakage.sp", tmp_path,
                       [f"leakage_{state:03b}" for state in range(8)])
    simulated = figures[f"leakage_{state_key(LEAKAGE_STATE)}"] / scales["leakage"]
    value = float(leakage_group(mux, LEAKAGE_STATE).attrs["value"])
    agrees(f"leakage of mw_mux2_1 at A0 A1 S = {state_key(LEAKAGE_STATE)}", value, simulated,
           LEAKAGE_TOLERANCE, "nW")

    # every input inverted, the state a when of the wrong sense would report
    inverted = {name: not level for name, level in LEAKAGE_STATE.items()}
    other = float(leakage_group(mux, inverted).attrs["value"])
    stands_apart(f"leakage of mw_mux2_1 at A0 A1 S = {state_key(inverted)}", other, simulated,
                 LEAKAGE_TOLERANCE, "nW")


def test_energy_mux2_a0_to_x_fall_power(library, extracted, tmp_path):
    scales = units(library)
    output = pin(cell(library, "mw_mux2_1"), "X")
    power = arc(output, "internal_power", "A0", [{"S": False, "A1": False}])
    slews, loads, values = table(library, power, "fall_power")

    # slowest input into the lightest load, where the crowbar current is largest
    row, column = len(slews) - 1, 0
    slew, load = slews[row] * scales["time"], loads[column] * scales["capacitance"]
    figures = run_deck("mux2_a0_fall_energy.sp", tmp_path, ["fall_energy"], slew=slew, load=load)

    simulated = figures["fall_energy"] / scales["energy"]
    where = f"mw_mux2_1 A0 to X at {slews[row]} ns, {loads[column]} pF"
    agrees(f"fall_power of {where}", values[row][column], simulated, ENERGY_TOLERANCE, "pJ")
    rising = table(library, power, "rise_power")[2][row][column]
    stands_apart(f"rise_power of {where}", rising, simulated, ENERGY_TOLERANCE, "pJ")
