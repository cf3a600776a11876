# Tests of measure/loopgain.py

import numpy as np
import pytest

from conftest import NS, PERIOD, US, fails, passes

TONES = np.array([20e3, 60e3, 100e3, 180e3, 260e3])
START = 3 * US
END = START + 100 * PERIOD
STOP = END + 2 * US
INJECTION = 0.005
ARGUMENTS = ["--start", "3e-6"]


def write(case, magnitude, phase_deg, name="loop.txt", drift=0.0, inject=True, tones=TONES):
    """Output and sense waveforms whose loop gain at each tone is magnitude at phase_deg.

    With the injection b between them, the sense tone is b / (1 + T) and the output tone
    -T b / (1 + T). Both carry the same 2 MHz ripple, a settling tail before the window and
    a step after it, which only a wrong window would see.
    """
    times = np.arange(0.0, STOP, 5 * NS)
    gains = np.asarray(magnitude) * np.exp(1j * np.radians(phase_deg))
    sense = INJECTION / (1 + gains)
    output = -gains * sense
    phases = np.outer(times, 2 * np.pi * np.asarray(tones))
    wave = lambda amplitudes: np.real(np.exp(1j * phases) @ amplitudes)

    ripple = 0.002 * (2 * np.abs((times / PERIOD) % 1.0 - 0.5) - 0.5)
    extra = 0.03 * np.exp(-times / (0.2 * US)) + 0.05 * (times > END + 100 * NS)
    vout = 1.8 + ripple + extra + drift / 20e-6 * times + wave(output)
    vsense = vout + wave(sense - output) if inject else vout.copy()
    case.write(name, {"time": times, "vout": vout, "vsense": vsense})


def expected_crossings(magnitude, phase_deg):
    """Phase margin interpolated on log frequency at every place where |T| passes 1."""
    found = []
    for k in range(len(TONES) - 1):
        low, high = np.log(magnitude[k]), np.log(magnitude[k + 1])
        if (low >= 0) != (high >= 0):
            fraction = low / (low - high)
            frequency = np.exp(np.log(TONES[k]) + fraction * np.log(TONES[k + 1] / TONES[k]))
            found.append((frequency, 180 + phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])))
    return found


def test_known_answer(case):
    magnitude, phase = [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152]
    write(case, magnitude, phase)
    [(frequency, margin)] = expected_crossings(magnitude, phase)
    assert margin == pytest.approx(52.7, abs=0.1)
    found = passes(case.run("loopgain", *ARGUMENTS))
    assert found["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert found["fc_khz"] == pytest.approx(frequency / 1e3, rel=1e-4)


@pytest.mark.parametrize("phase", [[-110, -160, -100, -115, -130], [-110, -120, -125, -160, -170]],
                         ids=["worst_first", "worst_last"])
def test_worst_of_three_crossings(case, phase):
    magnitude = [2.0, 0.8, 1.5, 0.6, 0.3]
    write(case, magnitude, phase)
    found_crossings = expected_crossings(magnitude, phase)
    assert len(found_crossings) == 3
    frequency, margin = min(found_crossings, key=lambda item: item[1])
    others = [item[1] for item in found_crossings if item[1] != margin]
    assert min(others) - margin > 5.0
    found = passes(case.run("loopgain", *ARGUMENTS))
    assert found["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert found["fc_khz"] == pytest.approx(frequency / 1e3, rel=1e-4)


def test_phase_past_180_reads_negative(case):
    magnitude, phase = [4.0, 2.0, 1.3, 0.7, 0.4], [-150, -175, -190, -200, -230]
    write(case, magnitude, phase)
    [(_, margin)] = expected_crossings(magnitude, phase)
    assert margin < -10.0
    assert passes(case.run("loopgain", *ARGUMENTS))["pm_deg"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("phase,sign", [
    ([-120, -140, -165, -195, -215], 1),
    ([-130, -150, -178, -210, -225], -1),
    ([-140, -160, -172, -188, -200], 1),
], ids=["margin_positive", "margin_negative", "margin_small"])
def test_phase_unwrapped_across_180(case, phase, sign):
    """The crossover lies between two tones whose phases read as +/-180 apart without unwrapping."""
    magnitude = [4.0, 2.0, 1.1, 0.5, 0.3]
    write(case, magnitude, phase)
    [(frequency, margin)] = expected_crossings(magnitude, phase)
    assert phase[2] > -180 > phase[3]
    assert np.sign(margin) == sign and abs(margin) > 1.0
    found = passes(case.run("loopgain", *ARGUMENTS))
    assert found["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert found["fc_khz"] == pytest.approx(frequency / 1e3, rel=1e-4)


@pytest.mark.parametrize("drift_ma", [0.3, -0.3])
def test_small_drift_passes(case, drift_ma):
    magnitude, phase = [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152]
    write(case, magnitude, phase, drift=drift_ma * 1e-3)
    [(_, margin)] = expected_crossings(magnitude, phase)
    found = passes(case.run("loopgain", *ARGUMENTS))
    assert found["drift_ma"] == pytest.approx(drift_ma, abs=1e-3)

    # the fitted line takes up the ramp, which leaked into a plain transform of the window
    assert found["pm_deg"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("drift_ma", [0.6, -0.6])
def test_drift_fails(case, drift_ma):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152], drift=drift_ma * 1e-3)
    fails(case.run("loopgain", *ARGUMENTS), "settled")


@pytest.mark.parametrize("magnitude", [[9.0, 6.0, 4.0, 2.0, 1.2], [0.9, 0.6, 0.4, 0.2, 0.1]],
                         ids=["above", "below"])
def test_unbracketed_crossover_fails(case, magnitude):
    write(case, magnitude, [-100, -110, -120, -130, -140])
    fails(case.run("loopgain", *ARGUMENTS), "brackets")


def test_dead_circuit_fails(case):
    """A dead converter lets the output fall, whose ramp alone would otherwise read as loop gain."""
    write(case, [0.0] * 5, [0.0] * 5, drift=-0.1)
    fails(case.run("loopgain", *ARGUMENTS), "settled")


def test_held_dead_output_fails(case):
    write(case, [0.0] * 5, [0.0] * 5)
    fails(case.run("loopgain", *ARGUMENTS), "brackets")


def test_missing_injection_fails(case):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152], inject=False)
    fails(case.run("loopgain", *ARGUMENTS), "injected")


def test_tone_off_the_window_grid_fails(case):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152])
    fails(case.run("loopgain", *ARGUMENTS, "--tones", "20e3,65e3,100e3,180e3,260e3"), "whole periods")


def test_unreadable_tone_list_fails(case):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152])
    fails(case.run("loopgain", *ARGUMENTS, "--tones", "40k,120k"), "--tones")


def test_missing_file_fails(case):
    fails(case.run("loopgain", *ARGUMENTS), "loop.txt")


def test_missing_vector_fails(case):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152])
    with open(case.path("loop.txt")) as stream:
        lines = stream.readlines()
    case.replace_line("loop.txt", 0, lines[0].replace("vsense", "v(vsense)"))
    fails(case.run("loopgain", *ARGUMENTS), "vsense")


def test_garbled_line_fails(case):
    write(case, [4.0, 2.0, 1.3, 0.7, 0.4], [-100, -112, -121, -136, -152])
    case.replace_line("loop.txt", 3000, " 1.49950000e-05  1.8  1.8  1.8")
    fails(case.run("loopgain", *ARGUMENTS), "line 3001")
