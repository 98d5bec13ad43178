import pytest

from model_bench import BenchError, delay_error_pct, lookup_delays


def test_delay_error_against_the_worst_of_both_in_either_order():
    assert delay_error_pct({1: 1.0, 2: 1.2}, {1: 1.1, 2: 1.0}) == pytest.approx((1.2, 1.1, 100 / 11))
    assert delay_error_pct({1: 1.0, 2: 0.8}, {1: 0.9, 2: 1.25}) == pytest.approx((1.0, 1.25, 20.0))
    with pytest.raises(BenchError):
        delay_error_pct({1: 1.0}, {1: 1.0, 2: 1.0})
    with pytest.raises(BenchError):
        delay_error_pct({}, {})


def test_lookup_delays_leave_out_lookups_that_moved_nothing():
    assert lookup_delays("lookup 1 delay_ns 1.2500\nlookup 2 delay_ns -1.0000\nx\n") == {1: 1.25}
