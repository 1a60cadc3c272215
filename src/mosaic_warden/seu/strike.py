"""The strike current: the paper's double exponential as one ngspice EXP current source."""

import math

TAU1 = 5e-12
TAU2 = 100e-12
CHARGE = 50e-15


def amplitude(charge=CHARGE, tau1=TAU1, tau2=TAU2):
    """The EXP step whose two exponentials, started at the same instant, carry the charge."""
    return charge / (tau2 - tau1)


def peak_time(tau1=TAU1, tau2=TAU2):
    """Time after the start at which the current is greatest."""
    return tau1 * tau2 * math.log(tau2 / tau1) / (tau2 - tau1)


def peak_current(charge=CHARGE, tau1=TAU1, tau2=TAU2):
    moment = peak_time(tau1, tau2)
    return amplitude(charge, tau1, tau2) * (math.exp(-moment / tau2) - math.exp(-moment / tau1))


def values(start, discharge, charge=CHARGE, tau1=TAU1, tau2=TAU2):
    """EXP(I1 I2 TD1 TAU1 TD2 TAU2) of a source from the node to ground, with TD1 = TD2 = start.

    Current of a positive source leaves the node, so a node holding 1 gets the positive step
    and a node holding 0 the negative one.
    """
    step = amplitude(charge, tau1, tau2)
    return [0.0, step if discharge else -step, start, tau1, start, tau2]


def quiet():
    """EXP values of a source that carries no current."""
    return [0.0, 0.0, 0.0, TAU1, 0.0, TAU2]


def text(numbers):
    return " ".join(f"{number:.7g}" for number in numbers)


def source(name, node, numbers):
    """The element line. ngspice sets no breakpoint at an EXP delay, so the deck must set one at the strike."""
    return f"{name} {node} 0 exp({text(numbers)})"


def alter(name, numbers):
    """Control line that gives an existing strike source new EXP values between runs."""
    return f"alter @{name}[exp] = [ {text(numbers)} ]"


def moved_toward(held, before, lowest, highest):
    """Sense check of a struck node: it moved further toward the other rail than away from it."""
    if held:
        return before - lowest > highest - before
    return highest - before > before - lowest
