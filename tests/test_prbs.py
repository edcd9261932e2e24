# PRBS generator and driver waveform

import numpy as np
import pytest

from model.prbs import prbs, pwl_points, rewind


def test_prbs7_period_and_balance():
    print("PRBS7: period 127 with 64 ones")
    bits = prbs(7, 254, seed=0x5A)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_longest_run_is_seven():
    print("PRBS7: longest run of ones is 7, of zeros 6")
    bits = prbs(7, 127 * 2)
    runs = {0: 0, 1: 0}
    length, last = 0, None
    for bit in bits:
        length = length + 1 if bit == last else 1
        last = bit
        runs[int(bit)] = max(runs[int(bit)], length)
    assert runs == {0: 6, 1: 7}


def test_seed_moves_the_phase_only():
    print("PRBS7: another seed is a shift of the same sequence")
    first, second = prbs(7, 127, seed=1), prbs(7, 127, seed=77)
    assert any(np.array_equal(first, np.roll(second, shift)) for shift in range(127))


@pytest.mark.parametrize("order", [7, 31])
def test_rewound_seed_ends_in_the_given_state(order):
    print(f"PRBS{order}: a seed rewound 500 bits from all ones sends the longest run of ones as bits 500 - {order} "
          "to 499")
    ones = (1 << order) - 1
    bits = prbs(order, 501, seed=rewind(order, ones, 500))
    assert bits[500 - order:500].all() and not bits[500 - order - 1] and not bits[500]
    assert rewind(order, 0x35, 0) == 0x35
    forward = prbs(order, 40, seed=0x35)
    assert rewind(order, int("".join(map(str, forward[-order:])), 2), 40) == 0x35
    with pytest.raises(ValueError):
        rewind(order, 0, 10)
    with pytest.raises(ValueError):
        rewind(9, 1, 10)


def test_bad_arguments_fail():
    print("PRBS: zero seed, unknown order and negative count fail")
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
    with pytest.raises(ValueError):
        prbs(9, 10)
    with pytest.raises(ValueError):
        prbs(7, -1)


def test_pwl_edges_sit_on_bit_boundaries():
    print("driver PWL: a 20 ps (20-80 %) edge is a 33.3 ps ramp centred on the boundary")
    times, values = pwl_points([0, 1, 1, 0], 100e-12, edge_20_80=20e-12, low=-0.4, high=0.4)
    assert times[1] == pytest.approx(100e-12 - 100e-12 / 6)
    assert times[2] == pytest.approx(100e-12 + 100e-12 / 6)
    assert values[1] == -0.4 and values[2] == 0.4
    assert np.interp(100e-12 - 0.3 * 100e-12 / 3, times, values) == pytest.approx(-0.4 + 0.2 * 0.8, abs=1e-9)
    assert len(times) == 2 + 2 * 2
    with pytest.raises(ValueError):
        pwl_points([0, 1], 100e-12)
    with pytest.raises(ValueError):
        pwl_points([0, 1], 10e-12, edge_20_80=20e-12)
