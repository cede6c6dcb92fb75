import pytest

from javal import extracted

NETLIST = """* javal_core, extracted by Magic
.subckt javal_core t p4 p3 fb gtail AVSS
X0 t p4 cap_cmim l=2u w=2u
X1 t p3 cap_cmim l=2u w=2u
X2 t p4 cap_cmim w=2u l=2u
X3 gtail fb gtail AVSS sg13_hv_nmos ad=0.255p pd=2.18u as=1.098p ps=10.92u w=0.75u l=6u pre_layout=0
X4 t p4 cap_cmim l=2u w=2u m=2
X5 fb t cap_cmim l=6.3u w=6.3u
X6 t fb p3 AVSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.204p ps=1.88u w=0.3u l=0.45u pre_layout=0
Cw0 t AVSS 1e-15
.ends javal_core"""


def lines_of(text):
    return [line for line in text.split("\n") if line.startswith(("X", "C"))]


def test_units_merged_per_plate_and_size():
    devices = lines_of(extracted.merge(NETLIST))
    capacitors = [line for line in devices if "cap_cmim" in line]
    assert capacitors == ["X0 t p4 cap_cmim l=2u w=2u m=4", "X1 t p3 cap_cmim l=2u w=2u m=1",
                          "X5 fb t cap_cmim l=6.3u w=6.3u m=1"]
    assert "Cw0 t AVSS 1e-15" in devices


def test_transistors_take_the_full_overlap():
    devices = lines_of(extracted.merge(NETLIST))
    switch = [line for line in devices if line.startswith("X6 ")][0]
    assert switch.endswith("pre_layout=1")
    assert "as=0.204p" in switch and "ad=0.102p" in switch


def test_a_device_on_one_net_gets_no_junction_areas():
    devices = lines_of(extracted.merge(NETLIST))
    dummy = [line for line in devices if line.startswith("X3 ")][0]
    for key in ("as", "ad", "ps", "pd"):
        assert f" {key}=0 " in dummy + " "


def test_first_line_says_it_is_generated():
    assert extracted.merge(NETLIST).split("\n")[0] == extracted.GENERATED


@pytest.mark.parametrize("line", ["X9 t p4 cap_cmim l=2u 2u", "X9 t p4 cap_cmim l=2u w=2u m=two",
                                  "X9 t p4 cap_cmim"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace("Cw0 t AVSS 1e-15", line))


def test_unexpected_overlap_setting_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace("l=0.45u pre_layout=0", "l=0.45u pre_layout=1"))


def test_thin_transistors_take_the_full_overlap():
    thin = "X7 t fb p3 AVSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0"
    devices = lines_of(extracted.merge(NETLIST.replace("Cw0 t AVSS 1e-15", thin)))
    assert [line for line in devices if line.startswith("X7 ")][0].endswith("pre_layout=1")


def test_a_block_without_capacitors_keeps_its_resistor():
    resistor = "X8 rs AVSS AVSS rppd w=1u l=680u"
    without = "\n".join(line for line in NETLIST.split("\n") if "cap_cmim" not in line)
    merged = extracted.merge(without.replace("Cw0 t AVSS 1e-15", resistor))
    assert resistor in merged.split("\n")


def test_no_transistor_or_continuation_fails():
    without = "\n".join(line for line in NETLIST.split("\n") if "sg13_hv" not in line)
    with pytest.raises(extracted.NetlistError):
        extracted.merge(without)
    with pytest.raises(extracted.NetlistError):
        extracted.merge(NETLIST.replace("Cw0 t AVSS 1e-15", "Cw0 t AVSS\n+ 1e-15"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        extracted.main(tmp_path / "none.spice", tmp_path / "out.spice")
