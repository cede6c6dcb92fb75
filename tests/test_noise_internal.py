import math

import numpy
import pytest

from javal import measure, post, sim

RC = """* two resistors charging 1 pF
v1 in 0 dc 0 ac 1
x1 in a pair
c1 a 0 1p
.subckt pair p q
r1 p m 1k
r2 m q 2k
.ends
.control
noise v(a) v1 dec 50 1 1t 1
setplot noise1
set filetype = ascii
write rc.raw
let gain = 0.8
echo "$&gain" > gain.txt
.endc
.end
"""

KT_OVER_C = math.sqrt(1.380649e-23 * 300.15 / 1e-12)


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    sim.run(RC, "rc", folder)
    return folder


def test_an_rc_freezes_kt_over_c_split_by_resistance(record):
    vectors = post.read_ascii_raw(record / "rc.raw")
    whole, parts = post.shares(vectors, 1e-6, {"first": lambda name: name.endswith(".r1")})
    assert whole == pytest.approx(KT_OVER_C, rel=0.02)
    assert parts["first"] ** 2 / parts["rest"] ** 2 == pytest.approx(0.5, rel=0.01)
    assert float((record / "gain.txt").read_text()) == pytest.approx(0.8)


def test_noise_under_half_the_refresh_rate_is_weighted_down():
    frequency = numpy.array([1.0, 10.0, 100.0, 1000.0])
    weight = post.held_weight(frequency, 1e-3)
    assert weight[-1] == 1.0
    assert weight[0] == pytest.approx(4 * math.sin(math.pi * 1e-3) ** 2)
    assert weight[2] == pytest.approx(4 * math.sin(math.pi * 0.1) ** 2)
    assert weight[0] < weight[1] < weight[2] < 1


def test_parts_of_a_device_are_not_counted_twice():
    vectors = {"onoise_r.x1.r1": 1, "onoise_r.x1.r1_thermal": 1, "onoise_r.x1.r10": 2, "onoise_spectrum": 3}
    assert sorted(post.device_spectra(vectors)) == ["r.x1.r1", "r.x1.r10"]


def test_a_record_missing_a_device_fails(record):
    vectors = post.read_ascii_raw(record / "rc.raw")
    for name in [name for name in vectors if name.startswith("onoise_r.x1.r2")]:
        del vectors[name]
    with pytest.raises(measure.MeasureError, match="every device"):
        post.shares(vectors, 1e-6, {})
    del vectors["onoise_spectrum"]
    with pytest.raises(measure.MeasureError, match="onoise_spectrum"):
        post.shares(vectors, 1e-6, {})


def test_a_garbled_raw_file_fails(record, tmp_path):
    text = (record / "rc.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        post.read_ascii_raw(tmp_path / "cut.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(measure.MeasureError):
        post.read_ascii_raw(tmp_path / "empty.raw")
