import math

import pytest

from javal import procedure


class FakePart:
    """Held output = target + offset + (code - 16) * step."""

    def __init__(self, offset_mv, step_mv=0.25, vref=1.2):
        self.offset_mv, self.step_mv, self.vref, self.codes = offset_mv, step_mv, vref, []

    def __call__(self, code):
        self.codes.append(code)
        return self.vref + (self.offset_mv + (code - 16) * self.step_mv) * 1e-3


@pytest.mark.parametrize("offset_mv, code", [(1.0, 12), (-1.0, 20), (2.6, 6), (-3.1, 28), (0.05, 16)])
def test_code_for_offsets_of_both_signs(offset_mv, code):
    part = FakePart(offset_mv)
    result = procedure.trim(part, 1.2)
    assert result.code == code
    assert part.codes == [16, code]
    assert abs(result.residual_mv) <= 0.125 + 1e-9
    assert result.in_range


def test_step_scales_with_vref():
    part = FakePart(1.0, step_mv=0.5, vref=2.4)
    assert procedure.trim(part, 2.4).code == 14


def test_offset_beyond_range_is_reported():
    result = procedure.trim(FakePart(-5.0), 1.2)
    assert not result.in_range
    assert result.code == 31
    assert result.ideal_code == pytest.approx(36)
    assert "out_of_range = 1" in result.report()
    assert "beyond" in result.report()
    assert not procedure.trim(FakePart(4.3), 1.2).in_range


@pytest.mark.parametrize("reading", [None, math.nan, math.inf, "1.2"])
def test_missing_or_garbled_reading_fails(reading):
    with pytest.raises(procedure.TrimError, match="missing or not a number"):
        procedure.trim(lambda code: reading, 1.2)


def test_reading_far_off_fails():
    with pytest.raises(procedure.TrimError, match="beyond any trim"):
        procedure.trim(lambda code: 1.6, 1.2)


@pytest.mark.parametrize("offset_mv, step, codes", [(-3.0, 0.23, [16, 28, 29]), (3.0, 0.27, [16, 4, 5])])
def test_a_step_off_its_design_is_measured_far_from_16(offset_mv, step, codes):
    part = FakePart(offset_mv, step_mv=step)
    result = procedure.trim(part, 1.2)
    assert part.codes == codes
    assert result.step_mv == pytest.approx(step)
    assert result.reads == 3
    assert abs(result.residual_mv) <= step / 2 + 1e-9


def test_near_16_the_designed_step_is_kept():
    part = FakePart(0.6, step_mv=0.23)
    result = procedure.trim(part, 1.2)
    assert part.codes == [16, 14]
    assert result.step_mv == pytest.approx(0.25)


def test_a_broken_array_fails():
    with pytest.raises(procedure.TrimError, match="step reads"):
        procedure.trim(FakePart(-3.0, step_mv=0.05), 1.2)


class FakeInternalPart:
    """Held output = target + offset + (bg_code - 32) * bg_step + (code - 16) * step."""

    def __init__(self, offset_mv, bg_step_mv=1.0, step_mv=0.25):
        self.offset_mv, self.bg_step_mv, self.step_mv, self.reads = offset_mv, bg_step_mv, step_mv, []

    def __call__(self, bg_code, code):
        self.reads.append((bg_code, code))
        return 1.2 + (self.offset_mv + (bg_code - 32) * self.bg_step_mv + (code - 16) * self.step_mv) * 1e-3


@pytest.mark.parametrize("offset_mv, bg_code, code", [(7.3, 24, 16), (-7.3, 40, 16), (5.0, 26, 18), (-5.0, 38, 14),
                                                    (-0.4, 32, 18), (0.4, 32, 14), (12.6, 18, 16)])
def test_two_step_trim_in_both_directions(offset_mv, bg_code, code):
    part = FakeInternalPart(offset_mv, bg_step_mv=0.9)
    result = procedure.trim_internal(part, 1.2)
    assert (result.bg_code, result.code) == (bg_code, code)
    assert part.reads == [(32, 16), (16, 16), (bg_code, 16), (bg_code, code)]
    assert result.bg_step_mv == pytest.approx(0.9)
    assert abs(result.residual_mv) <= 0.125 + 1e-9
    assert "bg_code = " in result.report()


def test_the_charge_trim_reads_the_part_at_its_bandgap_code():
    # one bandgap step is 0.9 mV near code 32 but the output bows by 0.4 mV at code 24
    def part(bg_code, code):
        bow = 0.4 if bg_code == 24 else 0.0
        return 1.2 + (7.3 + (bg_code - 32) * 0.9 + bow + (code - 16) * 0.25) * 1e-3

    result = procedure.trim_internal(part, 1.2)
    assert result.bg_code == 24
    assert result.predicted_mv == pytest.approx(0.1)
    assert result.bg_error_mv == pytest.approx(0.5)
    assert result.code == 14
    assert abs(result.residual_mv) <= 0.125 + 1e-9


def test_a_bandgap_code_off_the_range_fails():
    with pytest.raises(procedure.TrimError, match="BG_TRIM"):
        procedure.trim_internal(FakeInternalPart(33.0), 1.2)
    with pytest.raises(procedure.TrimError, match="BG_TRIM"):
        procedure.trim_internal(FakeInternalPart(-32.0), 1.2)


def test_a_bandgap_step_of_the_wrong_sign_or_size_fails():
    with pytest.raises(procedure.TrimError, match="bandgap step"):
        procedure.trim_internal(FakeInternalPart(2.0, bg_step_mv=-1.0), 1.2)
    with pytest.raises(procedure.TrimError, match="bandgap step"):
        procedure.trim_internal(FakeInternalPart(2.0, bg_step_mv=2.0), 1.2)
