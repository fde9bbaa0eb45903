import pytest

from axrail.layout import netlist

INVERTER = """* test inverter
.subckt inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
Xn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xp Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=2
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    return path


def test_reads_devices(tmp_path):
    circuit = netlist.read(write(tmp_path, INVERTER))["inv"]
    assert circuit.ports == ["Y", "A", "VDD", "VSS"]
    assert circuit.directions["Y"] == "OUTPUT"
    nmos, pmos = circuit.devices
    assert (nmos.kind, nmos.width, nmos.length, nmos.fingers) == ("nmos", 0.74, 0.13, 1)
    assert (pmos.kind, pmos.width, pmos.length, pmos.fingers) == ("pmos", 1.12, 0.13, 2)


def test_unknown_model_stops_with_the_line(tmp_path):
    path = write(tmp_path, INVERTER.replace("sg13_lv_pmos", "sg13_hv_pmos"))
    with pytest.raises(netlist.NetlistError, match=r"cell\.sp:5: unknown device model 'sg13_hv_pmos'"):
        netlist.read(path)


def test_garbled_line_stops_with_the_line(tmp_path):
    path = write(tmp_path, INVERTER.replace("Xn Y A VSS VSS", "Xn Y A VSS"))
    with pytest.raises(netlist.NetlistError, match=r"cell\.sp:4"):
        netlist.read(path)


def test_garbled_value_stops(tmp_path):
    path = write(tmp_path, INVERTER.replace("w=0.74u", "w=0.7.4u"))
    with pytest.raises(netlist.NetlistError, match=r"cell\.sp:4: '0\.7\.4u'"):
        netlist.read(path)


def test_missing_direction_stops(tmp_path):
    path = write(tmp_path, INVERTER.replace(" VSS:B", ""))
    with pytest.raises(netlist.NetlistError, match="VSS"):
        netlist.read(path)


def test_missing_ends_stops(tmp_path):
    path = write(tmp_path, INVERTER.replace(".ends\n", ""))
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read(path)


def test_missing_file_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read(tmp_path / "none.sp")


ORDERED = INVERTER.replace("*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I Y:O VDD:B VSS:B\n*.ORDER Xn/Xp")


def test_reads_a_column_order(tmp_path):
    circuit = netlist.read(write(tmp_path, ORDERED))["inv"]
    assert circuit.order == [("Xn", "Xp")]


def test_an_order_without_a_device_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="ORDER leaves out Xp"):
        netlist.read(write(tmp_path, ORDERED.replace("*.ORDER Xn/Xp", "*.ORDER Xn")))


def test_an_order_naming_a_device_twice_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="ORDER names Xn twice"):
        netlist.read(write(tmp_path, ORDERED.replace("*.ORDER Xn/Xp", "*.ORDER Xn/Xp Xn")))


def test_an_order_naming_no_device_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="ORDER names Xq, which is not a device"):
        netlist.read(write(tmp_path, ORDERED.replace("*.ORDER Xn/Xp", "*.ORDER Xn/Xp Xq")))


def test_an_order_column_of_two_nmos_stops(tmp_path):
    text = ORDERED.replace("Xp Y A VDD VDD sg13_lv_pmos", "Xp Y A VSS VSS sg13_lv_nmos")
    with pytest.raises(netlist.NetlistError, match="column Xn/Xp is not one NMOS and one PMOS"):
        netlist.read(write(tmp_path, text))


def test_a_garbled_order_stops_with_the_line(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"cell\.sp:4: .* is not a list"):
        netlist.read(write(tmp_path, ORDERED.replace("*.ORDER Xn/Xp", "*.ORDER Xn//Xp")))
