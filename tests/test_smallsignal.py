"""Small-signal formulas"""
import pytest

from reiterativesizer.smallsignal import (SmallSignalError, cascode_resistance, degenerated_resistance, degeneration,
                                          parallel)


def test_the_degenerated_source_refers_its_noise_by_hand():
    # Folding source of 2.6 mS, 0.6 mS and 26 uS over 550 ohm: G·Rs = 3.226e-3 · 550 = 1.7743
    device, resistor = degeneration(2.6e-3, 6.0e-4, 2.6e-5, 550.0)
    print(f"device gain {device:.6f}, resistor gain {resistor:.6f}")
    assert device == pytest.approx(1 / 2.7743, rel=1e-4)
    assert resistor == pytest.approx(1.7743 / 2.7743, rel=1e-4)

    # Without degeneration all of the device's noise reaches the drain, and a large resistor passes its own
    assert degeneration(2.6e-3, 6.0e-4, 2.6e-5, 0.0) == (1.0, 0.0)
    assert degeneration(2.6e-3, 6.0e-4, 2.6e-5, 1e12)[1] == pytest.approx(1.0, rel=1e-6)


def test_resistors_in_parallel_by_hand():
    found = parallel([1100.0, 1100.0])
    print(f"two of 1100 ohm: {found:.1f} ohm")
    assert found == pytest.approx(550.0)
    # 100 kohm beside two of 150.5 kohm: 1 / (10 uS + 13.289 uS)
    assert parallel([1e5, 150500.0, 150500.0]) == pytest.approx(42938.66, rel=1e-6)


@pytest.mark.parametrize("values", [[1100.0, 0.0], [1100.0, -5.0], []])
def test_a_value_that_is_not_above_zero_has_no_parallel_value(values):
    print(f"parallel of {values}")
    with pytest.raises(SmallSignalError, match="no parallel value"):
        parallel(values)


def test_the_output_resistance_of_a_degenerated_source_by_hand():
    # 2 mS and 0.4 mS over 500 ohm lift the 10 kohm of 0.1 mS by 1 + 2.4e-3 · 500 = 2.2, plus the resistor itself
    device = {"gm": 2e-3, "gmb": 4e-4, "gds": 1e-4}
    found = degenerated_resistance(device, 500.0)
    print(f"degenerated source {found:.1f} ohm, by hand 22500 ohm")
    assert found == pytest.approx(22500.0)
    assert degenerated_resistance(device, 0.0) == pytest.approx(1e4)


def test_the_resistance_into_a_boosted_cascode_by_hand():
    # ro = 100 kohm over 20 kohm: gm·ro = 100 boosted by a booster of 100 (40 dB) plus one, gmb·ro = 20 not
    cascode = {"gm": 1e-3, "gmb": 2e-4, "gds": 1e-5}
    found = cascode_resistance(cascode, 2e4, 100)
    hand = 1e5 + 2e4 + (100 * 101 + 20) * 2e4
    print(f"boosted cascode {found / 1e6:.2f} Mohm, by hand {hand / 1e6:.2f} Mohm")
    assert found == pytest.approx(hand)
    # Without a booster it is the plain cascode, and over no resistance just ro
    assert cascode_resistance(cascode, 2e4, 0.0) == pytest.approx(1e5 + 2e4 + 120 * 2e4)
    assert cascode_resistance(cascode, 0.0, 100) == pytest.approx(1e5)
