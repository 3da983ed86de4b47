import numpy
import pytest

from conftest import RampResponse, assert_failure, follower_loop, run_deck, run_measure, write_table

CASE_NAMES = ("main", "light_esr_low", "light_esr_high", "late_vref", "vin_ramp")
ALL_CASES = ",".join(f"{case}=300e-6" for case in CASE_NAMES)
TAU = 20e-6
BUMP_PEAK = 0.08 + 1.2 * (1 - numpy.exp(-188 / 20))


def grid(stop_us, step_ns=50):
    # whole nanoseconds, so that samples fall exactly on the corners below
    return numpy.arange(0, stop_us * 1000 + step_ns, step_ns) / 1e9


def enable_edge(time):
    # 0.4 V to 1.1 V from 10 us to 11 us, through 0.75 V at 10.5 us
    return numpy.interp(time, [0, 10e-6, 11e-6], [0.4, 0.4, 1.1])


def rc_rise(time, start=12e-6, final=1.2):
    return numpy.where(time > start, final * (1 - numpy.exp(-(time - start) / TAU)), 0.0)


def inrush(time, peak):
    return numpy.interp(time, [0, 12e-6, 13e-6, 40e-6], [1e-5, 1e-5, peak, 1e-3])


def write_case(folder, case, time, vout, iin, en=None):
    if en is None:
        en = enable_edge(time)
    write_table(folder / f"startup_{case}.dat", {"time": time, "vout": vout, "iin": iin, "en": en})


def write_all(folder, peaks, highest_vout_case):
    time = grid(300)
    for case in CASE_NAMES:
        vout = rc_rise(time)
        if case == highest_vout_case:
            vout = vout + numpy.interp(time, [0, 199e-6, 200e-6, 201e-6], [0, 0, 0.08, 0])
        write_case(folder, case, time, vout, inrush(time, peaks[case]))


def test_rc_settling(tmp_path, measure):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")

    # 1.2 (1 - exp(-t / tau)) reaches 1.176 after tau ln(50); the rise starts 1.5 us after en crosses
    assert results["settle_us"] == pytest.approx(1.5 + 20 * numpy.log(50), abs=0.02)
    assert results["vout_final_v"] == pytest.approx(1.2, abs=1e-5)
    assert results["iin_peak_ma"] == pytest.approx(30, abs=1e-6)
    assert results["vout_peak_v"] == pytest.approx(1.2, abs=1e-5)
    assert set(results) == {"vout_final_v", "settle_us", "iin_peak_ma", "vout_peak_v", "fallback_ops"}
    assert results["fallback_ops"] == 0


def test_settling_counts_the_last_entry(tmp_path, measure):
    time = grid(300)
    # up through the band to 1.25 V at 22 us, back down into it at 27.2 us
    vout = numpy.interp(time, [0, 12e-6, 22e-6, 32e-6], [0, 0, 1.25, 1.2])
    write_case(tmp_path, "main", time, vout, inrush(time, 0.03))
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")
    assert results["settle_us"] == pytest.approx(27.2 - 10.5, abs=0.01)
    assert results["vout_peak_v"] == pytest.approx(1.25, abs=1e-6)


def test_settling_from_below_after_undershoot(tmp_path, measure):
    time = grid(300)
    # in the band at 20 us, out below it from 30 us, back at 1.176 V at 43.6 us
    vout = numpy.interp(time, [0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6], [0, 0, 1.2, 1.15, 1.16, 1.2])
    write_case(tmp_path, "main", time, vout, inrush(time, 0.03))
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")
    assert results["settle_us"] == pytest.approx(40 + 10 * 0.016 / 0.04 - 10.5, abs=0.01)


def test_worst_inrush_from_light_case(tmp_path, measure):
    peaks = {"main": 0.025, "light_esr_low": 0.040, "light_esr_high": 0.010, "late_vref": 0.090, "vin_ramp": 0.080}
    write_all(tmp_path, peaks, "late_vref")
    results = measure(tmp_path, "startup", "--cases", ALL_CASES)
    assert results["iin_peak_ma"] == pytest.approx(40, abs=1e-6)
    assert results["late_vref_iin_peak_ma"] == pytest.approx(90, abs=1e-6)
    assert results["vout_peak_v"] == pytest.approx(BUMP_PEAK, abs=1e-6)
    assert results["late_vref_vout_peak_v"] == pytest.approx(results["vout_peak_v"], abs=1e-9)
    assert results["vin_ramp_vout_peak_v"] == pytest.approx(1.2, abs=1e-5)
    assert results["vin_ramp_vout_final_v"] == pytest.approx(1.2, abs=1e-5)


def test_worst_inrush_from_main_case(tmp_path, measure):
    peaks = {"main": 0.045, "light_esr_low": 0.030, "light_esr_high": 0.035, "late_vref": 0.010, "vin_ramp": 0.010}
    write_all(tmp_path, peaks, "vin_ramp")
    results = measure(tmp_path, "startup", "--cases", ALL_CASES)
    assert results["iin_peak_ma"] == pytest.approx(45, abs=1e-6)
    assert results["late_vref_iin_peak_ma"] == pytest.approx(10, abs=1e-6)
    assert results["vout_peak_v"] == pytest.approx(BUMP_PEAK, abs=1e-6)
    assert results["vin_ramp_vout_peak_v"] == pytest.approx(results["vout_peak_v"], abs=1e-9)
    assert results["late_vref_vout_peak_v"] == pytest.approx(1.2, abs=1e-5)


def test_vout_peak_from_main_over_others(tmp_path, measure):
    peaks = {case: 0.02 for case in CASE_NAMES}
    write_all(tmp_path, peaks, "main")
    results = measure(tmp_path, "startup", "--cases", ALL_CASES)
    assert results["vout_peak_v"] == pytest.approx(BUMP_PEAK, abs=1e-6)
    assert results["late_vref_vout_peak_v"] == pytest.approx(1.2, abs=1e-5)
    assert results["vin_ramp_vout_peak_v"] == pytest.approx(1.2, abs=1e-5)


def test_final_level_is_time_weighted(tmp_path, measure):
    time = numpy.concatenate([numpy.arange(0, 295000, 50), numpy.arange(295000, 300001, 5)]) / 1e9
    vout = rc_rise(time)
    # last 10 us: 1.19 V for 5 us sparsely sampled, then 1.21 V densely sampled
    vout[time >= 290e-6] = numpy.where(time[time >= 290e-6] < 295e-6, 1.19, 1.21)
    write_case(tmp_path, "vin_ramp", time, vout, inrush(time, 0.01))
    results = measure(tmp_path, "startup", "--cases", "vin_ramp=300e-6")
    assert results["vin_ramp_vout_final_v"] == pytest.approx(1.2, abs=2e-4)


def test_unlisted_case_is_not_read(tmp_path, measure):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    (tmp_path / "startup_late_vref.dat").write_text("garbage\n")
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")
    assert "late_vref_vout_peak_v" not in results


def test_listed_missing_case_fails(tmp_path):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=300e-6,late_vref=300e-6"), "startup_late_vref.dat: file not found")


def test_unknown_case_fails(tmp_path):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=300e-6,late_ref=300e-6"), "unknown start-up cases late_ref")


def test_never_settling_fails(tmp_path):
    time = grid(300)
    vout = rc_rise(time) + 0.05 * numpy.sin(2 * numpy.pi * time / 7e-6)
    write_case(tmp_path, "main", time, vout, inrush(time, 0.03))
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=300e-6"), "never settles")


def test_slow_rise_outside_band_at_end_fails(tmp_path):
    time = grid(60)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=60e-6"), "never settles")


def test_enable_never_rising_fails(tmp_path):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03), en=numpy.full(time.size, 0.4))
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=300e-6"), "en never rises")


def test_columns_found_by_name(tmp_path, measure):
    time = grid(300)
    columns = {"time": time, "en": enable_edge(time), "iin": inrush(time, 0.03), "vout": rc_rise(time)}
    write_table(tmp_path / "startup_main.dat", columns)
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")
    assert results["iin_peak_ma"] == pytest.approx(30, abs=1e-6)
    assert results["settle_us"] == pytest.approx(1.5 + 20 * numpy.log(50), abs=0.02)


def test_missing_column_fails(tmp_path):
    time = grid(300)
    write_table(tmp_path / "startup_main.dat", {"time": time, "vout": rc_rise(time), "en": enable_edge(time)})
    assert_failure(run_measure(tmp_path, "startup", "--cases", "main=300e-6"), "missing vectors iin")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda lines: lines[:500] + ["Warning: vector iin not found"] + lines[500:], "fields where the header"),
        (lambda lines: lines[:500] + [lines[500].replace(lines[500].split()[2], "nan", 1)] + lines[501:], "NaN"),
        (lambda lines: lines[:-1] + [lines[-1][:30]], "fields where the header"),
        (lambda lines: lines[:4], "at least"),
        (lambda lines: lines[:300] + [lines[300].replace("e-", "e+", 1)] + lines[301:], "not ascending"),
    ],
    ids=["garbled", "nan", "truncated", "too_few_points", "time_backwards"],
)
def test_damaged_file_fails(tmp_path, damage, message):
    time = grid(300)
    write_case(tmp_path, "light_esr_high", time, rc_rise(time), inrush(time, 0.03))
    path = tmp_path / "startup_light_esr_high.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    assert_failure(run_measure(tmp_path, "startup", "--cases", "light_esr_high=300e-6"), message)


def test_late_reference_file_ending_early_fails(tmp_path):
    # a late-reference run that stops at 300 us never sees VREF arrive at 210 us plus the ramp
    time = grid(300)
    write_case(tmp_path, "late_vref", time, rc_rise(time), inrush(time, 0.03))
    assert_failure(
        run_measure(tmp_path, "startup", "--cases", "late_vref=450e-6"), "short of the stop time 0.00045 s"
    )


def test_one_short_case_among_many_fails(tmp_path):
    write_all(tmp_path, {case: 0.02 for case in CASE_NAMES}, "main")
    time = grid(250)
    write_case(tmp_path, "vin_ramp", time, rc_rise(time), inrush(time, 0.01))
    assert_failure(run_measure(tmp_path, "startup", "--cases", ALL_CASES), "startup_vin_ramp.dat: data ends")


def test_file_reaching_its_stop_is_read(tmp_path, measure):
    time = grid(450)
    write_case(tmp_path, "late_vref", time, rc_rise(time), inrush(time, 0.03))
    results = measure(tmp_path, "startup", "--cases", "late_vref=450e-6")
    assert results["late_vref_iin_peak_ma"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize(
    "cases, message",
    [("main", "has no stop time"), ("main=soon", "is not a number"), ("main=-3e-4", "not positive"), ("", "no start-up")],
    ids=["no_stop", "word", "negative", "empty"],
)
def test_bad_case_list_fails(tmp_path, cases, message):
    time = grid(300)
    write_case(tmp_path, "main", time, rc_rise(time), inrush(time, 0.03))
    assert_failure(run_measure(tmp_path, "startup", "--cases", cases), message)


def test_ngspice_rc_charge_deck(tmp_path, measure):
    run_deck("startup_rc_charge.sp", tmp_path)
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")

    # after a 2 us ramp from 12 us, vout = 1.2 (1 - lag exp(-t / tau)), t from the ramp's start;
    # en crosses 0.75 V at 10.5 us
    tau, ramp = 100 * 0.2e-6, 2e-6
    lag = tau / ramp * (numpy.exp(ramp / tau) - 1)
    assert results["settle_us"] == pytest.approx(12 - 10.5 + 1e6 * tau * numpy.log(lag / 0.02), abs=0.01)
    assert results["iin_peak_ma"] == pytest.approx(1.2e3 * 0.2e-6 / ramp * (1 - numpy.exp(-ramp / tau)), rel=1e-3)
    assert results["vout_final_v"] == pytest.approx(1.2, abs=1e-5)
    assert results["vout_peak_v"] == pytest.approx(1.2, abs=1e-5)


def test_ngspice_two_pole_deck(tmp_path, measure):
    run_deck("startup_two_pole.sp", tmp_path)
    results = measure(tmp_path, "startup", "--cases", "main=300e-6")

    # the reference ramps to 1.2 V over 2 us from 12 us; vout peaks above the band and every later extreme is inside
    gain = 0.4 * 0.25e-3 * 1e6
    vout = RampResponse([1.2 * gain], follower_loop(0.25e-3, 1e6, 1e-9, 0.4, 1e-6), 2e-6)
    extremes = vout.extremes(8)
    assert vout(extremes[0]) > 1.224
    assert numpy.all(numpy.abs(vout(extremes[1:]) - 1.2) < 0.024)

    # vout falls monotonically from the peak to the next extreme, through 1.224 V
    early, late = extremes[0], extremes[1]
    for _ in range(60):
        middle = (early + late) / 2
        if vout(middle) > 1.224:
            early = middle
        else:
            late = middle
    assert results["settle_us"] == pytest.approx(1e6 * (12e-6 + early - 10.5e-6), abs=0.01)
    assert results["vout_peak_v"] == pytest.approx(vout(extremes[0]), abs=0.5e-3)
    assert results["vout_final_v"] == pytest.approx(vout.level, abs=1e-5)
