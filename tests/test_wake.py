import math

import pytest
from records import SUPPLY, converter_record

from model.wake import (Wake, reference_index, releases, sample_starts, settle_time, wake_after,
                        wake_times, worst_wake)
from model.waveform import WaveformError


def span(release, level, codes):
    """Conversions after one release: ready at 1.2, 2.4 and 3.4 us, the third sampling from 2.05 us."""
    holds = (0.5e-6, 1.95e-6, 2.95e-6)
    readies = (1.2e-6, 2.4e-6, 3.4e-6)
    return [(release + hold, level, release + ready, code)
            for hold, ready, code in zip(holds, readies, codes)]


def two_releases(first_codes, second_codes):
    """PD released at 1.0 us and 6.0 us, three conversions after each."""
    conversions = span(1.0e-6, 0.4, first_codes) + span(6.0e-6, 0.6, second_codes)
    return converter_record(conversions, 10e-6, pd_spans=[(0.0, 1.0e-6), (5.0e-6, 6.0e-6)])


def test_releases_span_to_next_assert():
    record = two_releases((512, 512, 512), (768, 768, 768))
    spans = releases(record, SUPPLY)
    assert [start for start, _ in spans] == pytest.approx([1.0e-6, 6.0e-6], abs=2e-9)
    assert spans[0][1] == pytest.approx(5.0e-6, abs=2e-9)
    assert spans[1][1] == pytest.approx(10e-6)


def test_sampling_starts_at_release_then_at_each_hold_fall():
    record = two_releases((512, 512, 512), (768, 768, 768))
    conversions = [(ready, code) for _, _, ready, code in span(1.0e-6, 0.4, (512, 512, 512))]
    starts = sample_starts(record, conversions, 1.0e-6, SUPPLY)
    assert starts == pytest.approx([1.0e-6, 1.6e-6, 3.05e-6], abs=2e-9)


def test_good_first_code_ends_the_wake():
    cases = wake_times(two_releases((511, 512, 512), (769, 768, 768)), SUPPLY)
    assert [round(case.wake * 1e9) for case in cases] == [1200, 1200]
    assert [case.reference for case in cases] == [512, 768]


def test_bad_first_code_waits_for_the_next():
    # a dropped MSB at 75% of full scale costs 257 LSB
    cases = wake_times(two_releases((512, 512, 512), (511, 768, 768)), SUPPLY)
    assert [round(case.wake * 1e9) for case in cases] == [1200, 2400]
    assert (cases[1].first, cases[1].settled, cases[1].reference) == (511, 768, 768)


def test_two_equal_wrong_codes_wait_for_the_reference():
    # the first two codes agree, so a reference taken from the second would pass this release
    cases = wake_times(two_releases((512, 512, 512), (511, 511, 768)), SUPPLY)
    assert round(cases[1].wake * 1e9) == 3400
    assert (cases[1].first, cases[1].settled, cases[1].reference) == (511, 511, 768)
    assert worst_wake(cases) > 1.5e-6


def test_reference_is_the_first_conversion_sampling_2_us_after_release():
    assert reference_index(0.0, [0.0, 1.2e-6, 2.1e-6, 3.1e-6]) == 2
    assert reference_index(0.0, [0.0, 1.2e-6, 1.99e-6, 2.0e-6]) == 3


def test_span_too_short_for_a_reference_fails():
    # two conversions, the second sampling 0.6 us after the release
    conversions = span(1.0e-6, 0.4, (512, 512, 512))[:2]
    record = converter_record(conversions, 5e-6, pd_spans=[(0.0, 1.0e-6)])
    with pytest.raises(WaveformError, match="no reference"):
        wake_times(record, SUPPLY)


def test_reference_sampling_too_early_fails():
    with pytest.raises(WaveformError):
        reference_index(0.0, [0.0, 1.2e-6, 1.9e-6])


def test_no_code_before_the_reference_fails():
    with pytest.raises(WaveformError):
        reference_index(0.0, [2.5e-6])


def test_input_moving_before_the_reference_fails():
    conversions = span(1.0e-6, 0.4, (512, 512, 512))
    conversions[2] = (conversions[2][0], 0.5, conversions[2][2], 640)
    record = converter_record(conversions, 5e-6, pd_spans=[(0.0, 1.0e-6)])
    with pytest.raises(WaveformError, match="input moves"):
        wake_times(record, SUPPLY)


def test_reference_index_outside_the_span_fails():
    with pytest.raises(WaveformError):
        wake_after(0.0, [(1.2e-6, 512), (2.4e-6, 512)], 2)
    with pytest.raises(WaveformError):
        wake_after(0.0, [(1.2e-6, 512), (2.4e-6, 512)], 0)


def test_no_release_fails():
    record = converter_record(span(0.0, 0.4, (512, 512, 512)), 4e-6)
    with pytest.raises(WaveformError):
        wake_times(record, SUPPLY)


@pytest.mark.parametrize("order", [(1.2e-6, 2.4e-6), (2.4e-6, 1.2e-6)])
def test_worst_wake_in_either_order(order):
    cases = [Wake(0.0, order[0], 1, 1, 1, 0.0), Wake(5e-6, order[1], 2, 2, 2, 0.0)]
    assert worst_wake(cases) == pytest.approx(2.4e-6)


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
