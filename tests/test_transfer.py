import pytest

from javal import measure, transfer


def linear(step_mv, centre=1.2, bend=0.0):
    """Outputs of an ideal array, with 'bend' mV added at code 31 alone."""
    outputs = {code: centre + (code - 16) * step_mv * 1e-3 for code in transfer.CODES}
    outputs[31] += bend * 1e-3
    return outputs


def test_an_ideal_array_reads_its_step_and_ends():
    figures = transfer.transfer_figures(linear(0.25))
    assert figures["step_mv"] == pytest.approx(0.25)
    assert figures["step_15_16_mv"] == pytest.approx(0.25)
    assert figures["low_end_steps"] == pytest.approx(-16)
    assert figures["high_end_steps"] == pytest.approx(15)
    assert figures["monotonic_faults"] == 0


def test_a_short_top_end_shows_in_the_ends():
    figures = transfer.transfer_figures(linear(0.25, bend=-0.31))
    assert figures["step_mv"] == pytest.approx(0.24, abs=1e-6)
    assert figures["high_end_steps"] == pytest.approx((15 * 0.25 - 0.31) / 0.24)
    assert figures["low_end_steps"] == pytest.approx(-4 / 0.24)


@pytest.mark.parametrize("low, high, faults", [(15, 16, 1), (16, 17, 1)])
def test_a_code_out_of_order_is_counted(low, high, faults):
    outputs = linear(0.25)
    outputs[low], outputs[high] = outputs[high], outputs[low]
    assert transfer.transfer_figures(outputs)["monotonic_faults"] == faults


def test_a_reversed_array_fails():
    with pytest.raises(measure.MeasureError, match="reversed or dead"):
        transfer.transfer_figures(linear(-0.25))


@pytest.mark.parametrize("broken", [{0: None}, {17: float("nan")}, {}])
def test_a_missing_or_garbled_code_fails(broken):
    outputs = linear(0.25)
    outputs.update(broken)
    if not broken:
        del outputs[15]
    with pytest.raises(measure.MeasureError):
        transfer.transfer_figures(outputs)
