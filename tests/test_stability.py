import subprocess

import numpy
import pytest

from conftest import CASES, assert_failure, run_deck, run_measure, write_table

FREQUENCY = numpy.logspace(0, 8, 161)


def probe_runs(admittance):
    """Solve the probe circuit for a two-port admittance Y (shape 2 x 2 x n) seen from x and y.

    Unknowns v(x), v(y), i(vprobe); i(vprobe) flows from x to y through vprobe.
    """
    runs = []
    for probe_voltage, probe_current in ((1, 0), (0, 1)):
        node = []
        current = []
        for k in range(admittance.shape[2]):
            y = admittance[:, :, k]
            matrix = numpy.array(
                [
                    [1, -1, 0],
                    [y[0, 0], y[0, 1], 1],
                    [y[1, 0], y[1, 1], -1],
                ],
                dtype=complex,
            )
            solution = numpy.linalg.solve(matrix, [probe_voltage, probe_current, 0])
            node.append(solution[0])
            current.append(solution[2])
        runs.append((numpy.array(node), numpy.array(current)))
    return runs


def write_loop(path, admittance):
    (voltage_node, voltage_probe), (current_node, current_probe) = probe_runs(admittance)
    write_table(
        path,
        {
            "frequency": FREQUENCY,
            "voltage_injection_node": voltage_node,
            "voltage_injection_probe": voltage_probe,
            "current_injection_node": current_node,
            "current_injection_probe": current_probe,
        },
    )


def unilateral(gain, source_conductance=1e-3, load_conductance=2e-4):
    """Driver at x with output conductance, load at y; return ratio equals gain."""
    total = source_conductance + load_conductance
    admittance = numpy.zeros((2, 2, gain.size), dtype=complex)
    admittance[0, 0] = source_conductance
    admittance[0, 1] = gain * total
    admittance[1, 1] = load_conductance
    return admittance


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * numpy.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * numpy.pi * first_pole)) * (1 + s / (2 * numpy.pi * second_pole)))


def two_pole_margin(dc_gain, first_pole, second_pole):
    # (1 + w^2/p1^2)(1 + w^2/p2^2) = T0^2 solved for w^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole**2 + 1 / second_pole**2
    c = 1 - dc_gain**2
    crossover = numpy.sqrt((-b + numpy.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - numpy.degrees(numpy.arctan(crossover / first_pole) + numpy.arctan(crossover / second_pole))
    return phase_margin, crossover


def test_two_pole_phase_margin(tmp_path, measure):
    write_loop(tmp_path / "tian.dat", unilateral(two_pole(1000, 1e3, 2e6)))
    results = measure(tmp_path, "stability")
    phase_margin, crossover = two_pole_margin(1000, 1e3, 2e6)
    assert results["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert "gain_margin_db" not in results


def test_low_phase_margin(tmp_path, measure):
    write_loop(tmp_path / "tian.dat", unilateral(two_pole(10000, 100, 1e5)))
    results = measure(tmp_path, "stability")
    phase_margin, crossover = two_pole_margin(10000, 100, 1e5)
    assert phase_margin < 30
    assert results["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)


def test_bilateral_break(tmp_path, measure):
    gain = two_pole(500, 2e3, 5e5)
    admittance = unilateral(gain)
    # reverse transmission through the break changes Y21; T = (Y12 + Y21) / (Y11 + Y22)
    admittance[1, 0] = 3e-4
    total = admittance[0, 0] + admittance[1, 1]
    admittance[0, 1] = gain * total - admittance[1, 0]
    write_loop(tmp_path / "tian.dat", admittance)
    results = measure(tmp_path, "stability")
    phase_margin, crossover = two_pole_margin(500, 2e3, 5e5)
    assert results["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)


def test_three_pole_gain_margin(tmp_path, measure):
    s = 2j * numpy.pi * FREQUENCY
    pole = 2 * numpy.pi * 1e4
    write_loop(tmp_path / "tian.dat", unilateral(4 / (1 + s / pole) ** 3))
    completed = run_measure(tmp_path, "stability")
    results = measure(tmp_path, "stability")

    # phase is -180 deg at sqrt(3) times the pole, where |T| = 4 / 8
    assert results["gain_margin_db"] == pytest.approx(20 * numpy.log10(2), abs=0.05)
    crossover = 1e4 * numpy.sqrt(4 ** (2 / 3) - 1)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    phase_margin = 180 - 3 * numpy.degrees(numpy.arctan(crossover / 1e4))
    assert results["pm_deg"] == pytest.approx(phase_margin, abs=0.2)
    assert "gain_margin_db" not in completed.stderr


def test_gain_margin_absent_is_noted(tmp_path):
    write_loop(tmp_path / "tian.dat", unilateral(two_pole(1000, 1e3, 2e6)))
    completed = run_measure(tmp_path, "stability")
    assert completed.returncode == 0
    assert "gain_margin_db" not in completed.stdout
    assert "gain_margin_db" in completed.stderr


def test_positive_feedback_fails(tmp_path):
    write_loop(tmp_path / "tian.dat", unilateral(-two_pole(1000, 1e3, 2e6)))
    assert_failure(run_measure(tmp_path, "stability"), "probe orientation")


def test_no_unity_crossing_fails(tmp_path):
    write_loop(tmp_path / "tian.dat", unilateral(two_pole(0.5, 1e3, 2e6)))
    assert_failure(run_measure(tmp_path, "stability"), "never crosses 1")


def test_missing_file_fails(tmp_path):
    assert_failure(run_measure(tmp_path, "stability"), "file not found")


def test_missing_signoff_dir_fails(tmp_path):
    completed = subprocess.run(
        ["python3", "-m", "weitrak_measure", "stability"],
        cwd=CASES.parent.parent,
        env={"PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert_failure(completed, "SIGNOFF_DIR")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda lines: lines[:40] + [lines[40].replace("e-0", "x-0", 1)] + lines[41:], "unparsed line"),
        (lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[3], "nan", 1)] + lines[41:], "NaN"),
        (lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]], "fields where the header has"),
        (lambda lines: lines[:6], "at least"),
        (lambda lines: lines[1:], "not vector names"),
    ],
    ids=["garbled", "nan", "truncated", "too_few_points", "no_header"],
)
def test_damaged_file_fails(tmp_path, damage, message):
    path = tmp_path / "tian.dat"
    write_loop(path, unilateral(two_pole(1000, 1e3, 2e6)))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    assert_failure(run_measure(tmp_path, "stability"), message)


def test_real_columns_fail(tmp_path):
    write_table(
        tmp_path / "tian.dat",
        {
            "frequency": FREQUENCY,
            "voltage_injection_node": numpy.ones(FREQUENCY.size),
            "voltage_injection_probe": numpy.ones(FREQUENCY.size),
            "current_injection_node": numpy.ones(FREQUENCY.size),
            "current_injection_probe": numpy.ones(FREQUENCY.size),
        },
    )
    assert_failure(run_measure(tmp_path, "stability"), "is real")


def test_ngspice_two_pole_deck(tmp_path, measure):
    run_deck("tian_two_pole.sp", tmp_path)
    results = measure(tmp_path, "stability")

    # closed form of the deck: two stages, divider loaded by the input resistance
    def parallel(*resistances):
        return 1 / sum(1 / r for r in resistances)

    bottom = parallel(10e3, 1e6)
    output = parallel(10e3, 90e3 + bottom)
    dc_gain = 1e-3 * 1e6 * 1e-3 * output * bottom / (90e3 + bottom)
    first_pole = 1 / (2 * numpy.pi * 1e6 * 159.155e-12)
    second_pole = 1 / (2 * numpy.pi * output * 15.9155e-12)
    phase_margin, crossover = two_pole_margin(dc_gain, first_pole, second_pole)
    assert 50 < phase_margin < 60
    assert results["pm_deg"] == pytest.approx(phase_margin, abs=1.0)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=0.01)


def shaped_loop(phase_at_crossings):
    """Loop gain with three unity crossings: down at 1 kHz, up at 10^3.9 Hz, down at 10^(5 + 1/30) Hz.

    Magnitude (dB) and phase are piecewise linear in log frequency, with their bends on grid
    points and the phase flat around each crossing, so each margin is 180 plus that phase.
    """
    log_frequency = numpy.log10(FREQUENCY)
    magnitude_db = numpy.interp(log_frequency, [0, 3, 3.5, 4.3, 4.8, 5.5, 8], [60, 0, -10, 10, 10, -20, -100])
    first, middle, last = phase_at_crossings
    phase_deg = numpy.interp(
        log_frequency,
        [0, 2, 3.3, 3.7, 4.1, 4.5, 5.4, 8],
        [0, first, first, middle, middle, last, last, last - 60],
    )
    return 10 ** (magnitude_db / 20) * numpy.exp(1j * numpy.radians(phase_deg))


@pytest.mark.parametrize(
    "phases, margin, crossover",
    [
        ((-120, -100, -150), 30, 10 ** (5 + 1 / 30)),
        ((-150, -100, -120), 30, 1e3),
        ((-120, -155, -130), 25, 10**3.9),
    ],
    ids=["worst_last", "worst_first", "worst_middle"],
)
def test_several_crossings_take_the_worst(tmp_path, measure, phases, margin, crossover):
    write_loop(tmp_path / "tian.dat", unilateral(shaped_loop(phases)))
    results = measure(tmp_path, "stability")
    assert results["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert results["crossover_hz"] == pytest.approx(crossover, rel=1e-4)
