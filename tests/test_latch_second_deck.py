"""The latch's setup, hold and pulse width in the tt_025C_1v80 Liberty, tried again in our own deck."""

import os
import subprocess

import pytest

from test_second_deck import CORNER, DECKS, LIBERTY, ROOT, DeckError, cell, deck_text, pin, read_figures, units

CELL = "mw_dicelatch_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
DECK = "dice_constraints.sp"

# the characteriser's bounds: 10% delay push-out for setup and pulse width, 10% of VDD on a held output
PUSH_OUT = 1.10
GLITCH = 0.10
VDD = 1.8
# how far short of each limit the second copy runs; the search resolves 2 ps
PAST = 5e-12
COPIES = ("setup_at", "setup_past", "hold_at", "hold_past", "pulse_at", "pulse_past")
NODES = ("n1", "n2", "n3", "n4")
EXPECTED = ["setup_far", "setup_at", "setup_past", "setup_at_end", "setup_past_end", "hold_at_peak",
            "hold_past_peak", "pulse_far", "pulse_at", "pulse_past", "pulse_at_end", "pulse_past_end"]
EXPECTED += [f"{copy}_{node}" for copy in COPIES for node in NODES]
# D high writes IQ = 1, held by N1 and N3; the hold copies keep a stored 0
WRITTEN = {"n1": 1, "n2": 0, "n3": 1, "n4": 0}


def read_log(text, source):
    """Figures of the deck; only the crossings of the copies run short of a limit may fail to happen."""
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "failed" in lowered) and "_past" not in lowered:
            raise DeckError(f"{source}: {line.strip()}")
    figures = read_figures(text, source)
    missing = [name for name in EXPECTED if name not in figures]
    if missing:
        raise DeckError(f"{source}: no figure {', '.join(missing)}")
    return figures


def first_entry(group, kind, table, source):
    """The table's entry at the fastest slews, in seconds."""
    found = [timing for timing in group.all("timing") if timing.attrs.get("timing_type") == kind]
    if len(found) != 1:
        raise DeckError(f"{source}: {len(found)} {kind} groups")
    rows = found[0].one(table).numbers("values")
    return rows[0][0]


@pytest.fixture(scope="module")
def limits():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY}: no Liberty file; the characteriser has not written the {CORNER} corner")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: no extracted netlist (run signoff extract signoff/mosaic.toml {CELL})")
    from mosaic_warden.characterise import liberty

    library = liberty.parse(LIBERTY)
    seconds = units(library)["time"]
    latch = cell(library, CELL)
    data, gate = pin(latch, "D"), pin(latch, "GATE")
    return {"setup": first_entry(data, "setup_falling", "rise_constraint", LIBERTY) * seconds,
            "hold": first_entry(data, "hold_falling", "rise_constraint", LIBERTY) * seconds,
            "pulse": first_entry(gate, "min_pulse_width", "rise_constraint", LIBERTY) * seconds}


@pytest.fixture(scope="module")
def figures(limits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_deck")
    (folder / DECK).write_text(deck_text(DECK, {**limits, "past": PAST}))
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=dict(os.environ, MOSAIC_ROOT=str(ROOT)),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{DECK}.log").write_text(log)
    if result.returncode != 0:
        raise DeckError(f"{DECKS / DECK}: ngspice exited with {result.returncode}, see {folder / DECK}.log")
    return read_log(log, DECKS / DECK)


def stores(delay, far, end, value=1):
    """Q took VALUE no later than the push-out allows and still holds it at the end."""
    held = end > (1 - GLITCH) * VDD if value else end < GLITCH * VDD
    return held and 0 < delay <= PUSH_OUT * far


def settled(figures, copy, levels):
    """Every storage node of a copy within the band of its level when the characteriser judges it."""
    return all(abs(figures[f"{copy}_{node}"] - level * VDD) < GLITCH * VDD for node, level in levels.items())


def kept(levels):
    return {node: 1 - level for node, level in levels.items()}


def test_setup_stores_at_the_limit_and_not_just_past_it(figures):
    assert stores(figures["setup_at"], figures["setup_far"], figures["setup_at_end"]), figures
    assert settled(figures, "setup_at", WRITTEN), figures
    assert not (stores(figures["setup_past"], figures["setup_far"], figures["setup_past_end"])
                and settled(figures, "setup_past", WRITTEN)), figures


# Listed misses: taken word for word, a case just past the setup time or the pulse width would
# lose the value. Both limits are set at 10% delay push-out, the kit's definition, so 5 ps short of
# them the latch still stores, only late (12.9% and 12.4% push-out in the first run at c96dd54).
@pytest.mark.xfail(strict=True, reason="setup is bounded by 10% push-out; 5 ps short of it the latch stores late")
def test_setup_just_past_loses_the_value(figures):
    assert figures["setup_past_end"] < (1 - GLITCH) * VDD, figures


@pytest.mark.xfail(strict=True, reason="the pulse width is bounded by 10% push-out; 5 ps short of it the latch stores late")
def test_pulse_just_short_loses_the_value(figures):
    assert figures["pulse_past_end"] > GLITCH * VDD, figures


def test_hold_keeps_the_value_at_the_limit_and_not_just_past_it(figures):
    assert figures["hold_at_peak"] < GLITCH * VDD and settled(figures, "hold_at", kept(WRITTEN)), figures
    assert not (figures["hold_past_peak"] < GLITCH * VDD and settled(figures, "hold_past", kept(WRITTEN))), figures


def test_pulse_writes_at_the_limit_and_not_just_short_of_it(figures):
    # the pulse copies write 0, which puts 1 on N2 and N4
    assert stores(figures["pulse_at"], figures["pulse_far"], figures["pulse_at_end"], 0), figures
    assert settled(figures, "pulse_at", kept(WRITTEN)), figures
    assert not (stores(figures["pulse_past"], figures["pulse_far"], figures["pulse_past_end"], 0)
                and settled(figures, "pulse_past", kept(WRITTEN))), figures


@pytest.mark.parametrize("volts, settles", [(0.09 * VDD, True), (0.11 * VDD, False)])
def test_a_node_just_past_its_band_has_not_settled(volts, settles):
    figures = {f"setup_at_{node}": level * VDD for node, level in WRITTEN.items()}
    figures["setup_at_n2"] = volts
    assert settled(figures, "setup_at", WRITTEN) is settles


@pytest.mark.parametrize("delay, far, end, value, stored", [
    (1.09e-10, 1e-10, 1.7, 1, True), (1.11e-10, 1e-10, 1.7, 1, False),
    (1e-10, 1e-10, 1.63, 1, True), (1e-10, 1e-10, 1.61, 1, False),
    (1e-10, 1e-10, 0.17, 0, True), (1e-10, 1e-10, 0.19, 0, False)])
def test_the_storing_rule_just_past_each_bound(delay, far, end, value, stored):
    assert stores(delay, far, end, value) == stored


def test_a_failed_crossing_outside_the_short_copies_fails():
    with pytest.raises(DeckError, match="failed"):
        read_log("meas tran setup_at trig v(d) ... failed!\n", "deck.sp")


def test_a_missing_figure_fails():
    with pytest.raises(DeckError, match="no figure"):
        read_log("setup_far = 1e-10\n", "deck.sp")
