import math

import pytest
from records import SUPPLY, converter_record

from model.wake import releases, settle_time, wake_after, wake_times, worst_wake
from model.waveform import WaveformError


def two_releases(first_codes):
    """PD released at 1.0 us and 5.0 us, two conversions after each."""
    conversions = [
        (1.5e-6, 0.4, 2.2e-6, first_codes[0]), (3.0e-6, 0.4, 3.2e-6, 512),
        (5.5e-6, 0.6, 6.4e-6, first_codes[1]), (7.0e-6, 0.6, 7.4e-6, 768),
    ]
    return converter_record(conversions, 8e-6, pd_spans=[(0.0, 1.0e-6), (4.0e-6, 5.0e-6)])


def test_releases_span_to_next_assert():
    record = two_releases((512, 768))
    spans = releases(record, SUPPLY)
    assert [start for start, _ in spans] == pytest.approx([1.0e-6, 5.0e-6], abs=2e-9)
    assert spans[0][1] == pytest.approx(4.0e-6, abs=2e-9)
    assert spans[1][1] == pytest.approx(8e-6)


def test_good_first_code_ends_the_wake():
    cases = wake_times(two_releases((511, 769)), SUPPLY)
    assert [round(wake * 1e9) for _, wake, _, _ in cases] == [1200, 1400]


def test_bad_first_code_waits_for_the_next():
    # a dropped MSB at 75% of full scale costs 257 LSB
    cases = wake_times(two_releases((512, 511)), SUPPLY)
    assert [round(wake * 1e9) for _, wake, _, _ in cases] == [1200, 2400]
    assert cases[1][2:] == (511, 768)


@pytest.mark.parametrize("order", [(1.2e-6, 2.4e-6), (2.4e-6, 1.2e-6)])
def test_worst_wake_in_either_order(order):
    cases = [(0.0, order[0], 1, 1), (5e-6, order[1], 2, 2)]
    assert worst_wake(cases) == pytest.approx(2.4e-6)


def test_one_conversion_is_not_enough():
    with pytest.raises(WaveformError):
        wake_after(0.0, [(1.2e-6, 512)])


def test_no_release_fails():
    record = converter_record([(1.5e-6, 0.4, 2.2e-6, 512)], 3e-6)
    with pytest.raises(WaveformError):
        wake_times(record, SUPPLY)


def test_settle_time_of_an_exponential():
    tau = 50e-9
    time = [index * 1e-9 for index in range(2001)]
    values = [0.5 * (1 - math.exp(-max(t - 100e-9, 0.0) / tau)) for t in time]
    # 2% of the final value is reached after tau * ln(50)
    assert settle_time(time, values, 100e-9, 2e-6) == pytest.approx(tau * math.log(50), abs=2e-9)


def test_settle_time_outside_record_fails():
    with pytest.raises(WaveformError):
        settle_time([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_short_kick_is_averaged_away():
    time = [index * 5e-9 for index in range(401)]
    values = [0.0 if t < 100e-9 else 0.36 for t in time]
    values[300] += 0.009
    assert settle_time(time, values, 50e-9, 2e-6) == pytest.approx(1.45e-6, abs=1e-9)
    assert settle_time(time, values, 50e-9, 2e-6, window=20e-9) == pytest.approx(65e-9, abs=1e-9)


def test_long_excursion_still_counts():
    time = [index * 5e-9 for index in range(401)]
    values = [0.36 if t < 1.0e-6 or t >= 1.2e-6 else 0.30 for t in time]
    values = [0.0 if t < 100e-9 else value for t, value in zip(time, values)]
    assert settle_time(time, values, 50e-9, 2e-6, window=20e-9) == pytest.approx(1.165e-6, abs=1e-9)
