import math

from scipy import optimize


def impedance(frequency, inductance, resistance, capacitance):
    """Coil with its series loss, across the tank capacitance."""
    omega = 2 * math.pi * frequency
    coil = complex(resistance, omega * inductance)
    return coil / (1 + 1j * omega * capacitance * coil)


def impedance_peak(inductance, resistance, capacitance):
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    result = optimize.minimize_scalar(
        lambda f: -abs(impedance(f, inductance, resistance, capacitance)),
        bounds=(0.8 * centre, 1.2 * centre), method="bounded",
        options={"xatol": 1.0})
    return result.x


def zero_phase_frequency(inductance, resistance, capacitance):
    """Where a cross-coupled pair oscillates: the tank's phase crosses zero."""
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return optimize.brentq(
        lambda f: impedance(f, inductance, resistance, capacitance).imag,
        0.8 * centre, 1.2 * centre, xtol=1.0)
