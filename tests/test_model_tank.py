import math

from scipy import optimize

from model.tank import impedance_peak, zero_phase_frequency

INDUCTANCE = 10e-9
RESISTANCE = 2 * math.pi * 854.3e6 * INDUCTANCE / 10


def test_zero_phase_sits_below_the_impedance_peak():
    capacitance = optimize.brentq(
        lambda c: impedance_peak(INDUCTANCE, RESISTANCE, c) - 854.3e6, 3.3e-12, 3.6e-12, xtol=1e-18)
    assert abs(impedance_peak(INDUCTANCE, RESISTANCE, capacitance) - 854.3e6) < 0.05e6
    assert abs(zero_phase_frequency(INDUCTANCE, RESISTANCE, capacitance) - 850.0e6) < 0.15e6
