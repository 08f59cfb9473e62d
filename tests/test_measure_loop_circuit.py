import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.stability import gain_margin, loop_gain, phase_margin

# Two-stage transconductance amplifier closed by a divider from its output to its input. The probe
# sits at the amplifier output, so the driver keeps R2 and C2 and the load keeps the divider and CY.
GM1, R1, C1 = 100e-6, 1e6, 10e-12
GM2, R2, C2 = 200e-6, 150e3, 250e-15
RF1, RF2, CIN, CY = 60e3, 40e3, 300e-15, 50e-15
COMPENSATED = CIN * RF2 / RF1
FREQ = np.logspace(3, 9, 601)


def nodal(freq, cf, injection):
    """Solve the circuit at each frequency. injection is "series" (1 V in the probe), "shunt" (1 A into the
    load side) or "ideal" (stage one driven by 1 V in place of its input, loop closed). Returns the load
    side voltage and the probe current from driver to load, or for "ideal" the loop gain itself."""
    results = []
    for f in freq:
        s = 2j * np.pi * f
        y_top, y_bottom = 1 / RF1 + s * cf, 1 / RF2 + s * CIN
        # unknowns: v_in, v_1, v_x, v_y, probe current
        matrix = np.zeros((5, 5), complex)
        source = np.zeros(5, complex)
        matrix[0, [0, 3]] = y_top + y_bottom, -y_top
        matrix[1, [0, 1]] = -GM1, 1 / R1 + s * C1
        matrix[2, [1, 2, 4]] = GM2, 1 / R2 + s * C2, 1
        matrix[3, [0, 3, 4]] = -y_top, y_top + s * CY, -1
        matrix[4, [2, 3]] = -1, 1
        if injection == "series":
            source[4] = 1
        elif injection == "shunt":
            source[3] = 1
        else:
            matrix[1, 0] = 0
            source[1] = GM1
        solution = np.linalg.solve(matrix, source)
        results.append(-solution[0] if injection == "ideal" else (solution[3], solution[4]))
    return np.array(results).T


def runs(cf):
    v_series, i_series = nodal(FREQ, cf, "series")
    v_shunt, i_shunt = nodal(FREQ, cf, "shunt")
    return v_series, i_series, v_shunt, i_shunt


def analytic(freq, cf):
    s = 2j * np.pi * freq
    bottom = RF2 / (1 + s * RF2 * CIN)
    top = RF1 / (1 + s * RF1 * cf)
    output = 1 / (1 / R2 + s * (C2 + CY) + 1 / (top + bottom))
    return GM1 * R1 / (1 + s * R1 * C1) * GM2 * output * bottom / (top + bottom)


def test_two_injections_give_the_ideal_break():
    for cf in (COMPENSATED, 0.0):
        expected = nodal(FREQ, cf, "ideal")
        assert np.allclose(expected, analytic(FREQ, cf), rtol=1e-9)
        assert np.allclose(loop_gain(*runs(cf)), expected, rtol=1e-9)


def test_phase_margin_of_the_loaded_loop():
    # compensated divider: two real poles, the second set by R2 // (RF1 + RF2) on C2 + CY + the divider's series C
    dc_gain = GM1 * R1 * GM2 / (1 / R2 + 1 / (RF1 + RF2)) * RF2 / (RF1 + RF2)
    pole1 = 1 / (2 * np.pi * R1 * C1)
    pole2 = (1 / R2 + 1 / (RF1 + RF2)) / (2 * np.pi * (C2 + CY + CIN * COMPENSATED / (CIN + COMPENSATED)))
    a, b = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a))
    expected = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))

    margin, crossing = phase_margin(FREQ, loop_gain(*runs(COMPENSATED)))
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossing == pytest.approx(unity, rel=1e-3)
    assert 47 < margin < 50

    # the same amplifier without its load would read 27 degrees
    unloaded = GM1 * R1 / (1 + 1j * FREQ / pole1) * GM2 * R2 / (1 + 2j * np.pi * FREQ * R2 * C2) * RF2 / (RF1 + RF2)
    assert phase_margin(FREQ, unloaded)[0] < expected - 15


def test_gain_margin_of_the_three_pole_loop():
    gain = loop_gain(*runs(0.0))
    phase = lambda f: np.angle(analytic(np.array([f]), 0.0)[0] * -1)
    crossing = brentq(phase, 1e7, 1e9)
    expected = -20 * np.log10(abs(analytic(np.array([crossing]), 0.0)[0]))

    margin, at = gain_margin(FREQ, gain)
    assert margin == pytest.approx(expected, abs=0.05)
    assert at == pytest.approx(crossing, rel=1e-3)
    with pytest.raises(MeasureError, match="-180"):
        gain_margin(FREQ, loop_gain(*runs(COMPENSATED)))


def test_wrong_runs_do_not_pass():
    v_series, i_series, v_shunt, i_shunt = runs(COMPENSATED)
    expected = nodal(FREQ, COMPENSATED, "ideal")

    # injections swapped
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQ, loop_gain(v_shunt, i_shunt, v_series, i_series))

    # one probe current the wrong way round; both reversed cancel, as the probe's orientation should
    assert not np.allclose(loop_gain(v_series, -i_series, v_shunt, i_shunt), expected, rtol=0.1)
    assert np.allclose(loop_gain(v_series, -i_series, v_shunt, -i_shunt), expected, rtol=1e-9)

    # a voltage of twice its value
    assert not np.allclose(loop_gain(2 * v_series, i_series, v_shunt, i_shunt), expected, rtol=0.1)


def test_garbled_runs_are_refused():
    v_series, i_series, v_shunt, i_shunt = runs(COMPENSATED)
    broken = v_shunt.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        loop_gain(v_series, i_series, broken, i_shunt)
    with pytest.raises(MeasureError, match="different length"):
        loop_gain(v_series, i_series[:-1], v_shunt, i_shunt)
    with pytest.raises(MeasureError):
        loop_gain(v_series, i_series, v_shunt, ["a"] * FREQ.size)
    gain = loop_gain(v_series, i_series, v_shunt, i_shunt)
    with pytest.raises(MeasureError, match="points"):
        phase_margin(FREQ[1:], gain)
    with pytest.raises(MeasureError, match="points"):
        gain_margin(FREQ, gain[1:])
