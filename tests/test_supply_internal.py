import pytest

from javal import measure, supply_internal


def test_average_of_a_refresh_and_its_sleep():
    # 6 nC in 300 us, then 0.5 uA for the other 9.7 ms of a 10 ms interval
    assert supply_internal.average_current_ua(6.0, 300e-6, 0.5) == pytest.approx(0.6 + 0.485)


def test_the_refresh_charge_and_the_sleep_current_are_not_swapped():
    assert supply_internal.average_current_ua(2.0, 300e-6, 0.1) < supply_internal.average_current_ua(0.1, 300e-6, 2.0)


def test_a_refresh_longer_than_its_interval_fails():
    with pytest.raises(measure.MeasureError, match="does not fit"):
        supply_internal.average_current_ua(6.0, 11e-3, 0.5)
    with pytest.raises(measure.MeasureError):
        supply_internal.average_current_ua(6.0, 0.0, 0.5)


def test_the_sleep_phases_follow_the_refresh():
    levels = supply_internal.phases()
    assert levels["read"][-1] == (supply_internal.SLEEP + 250e-9, 0)
    assert levels["guard"][-1] == (supply_internal.SLEEP, 0)
    assert supply_internal.FINE_FROM > levels["bg_fast"][-1][0]
    assert supply_internal.FINE_TO < supply_internal.READY
