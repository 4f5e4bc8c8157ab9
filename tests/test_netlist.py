import os
import pathlib
import re
import subprocess

import pytest

from rajtik.netlist import NetlistError, join_fingers, value

FINGERS = """* ring, extracted
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.26u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.26u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
C0 Y VSS 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(item.split("=", 1) for item in fields[6:])


def test_parallel_fingers_become_one_instance_with_their_summed_junctions():
    joined = devices(join_fingers(FINGERS))
    assert len(joined) == 2
    nmos = params(joined[0])
    assert nmos["m"] == "2"
    assert value(nmos["w"]) == pytest.approx(3e-6)
    # X0 drains into Y, X1 into VSS: the joined device keeps one orientation
    drain, source = joined[0][1], joined[0][3]
    assert (drain, source) == ("VSS", "Y")
    assert 2 * value(nmos["ad"]) == pytest.approx(1.02e-12 + 0.57e-12)
    assert 2 * value(nmos["as"]) == pytest.approx(0.57e-12 + 0.57e-12)
    assert 2 * value(nmos["pd"]) == pytest.approx(6.68e-6 + 3.38e-6)
    assert nmos["pre_layout"] == "0"


def test_single_device_and_other_lines_are_left_as_they_are():
    text = join_fingers(FINGERS)
    assert "X2 Y A VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0" in text
    assert "C0 Y VSS 1.5f" in text
    assert text.splitlines()[0] == "* ring, extracted"


@pytest.mark.parametrize("other", [
    "X1 Y A VSS VSS sg13_lv_nmos w=3u l=0.13u",
    "X1 Y B VSS VSS sg13_lv_nmos w=3u l=0.26u",
    "X1 Y A VSS VSS sg13_lv_nmos w=2u l=0.26u",
    "X1 Y A VSS VSS sg13_lv_nmos w=3u l=0.26u ng=2",
    "X1 Y A VSS VDD sg13_lv_nmos w=3u l=0.26u",
])
def test_devices_that_differ_stay_apart(other):
    text = ".subckt cell VDD VSS A B Y\nX0 Y A VSS VSS sg13_lv_nmos w=3u l=0.26u\n" + other + "\n.ends\n"
    assert len(devices(join_fingers(text))) == 2


def test_schematic_devices_get_no_junction_geometry():
    text = (".subckt cell VSS A Y\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
            "XM2 Y A VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends\n")
    (device,) = devices(join_fingers(text))
    assert "as" not in params(device)
    assert params(device)["m"] == "2"


def test_a_device_with_its_own_multiplier_is_not_joined():
    text = (".subckt cell VSS A Y\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=1u m=2\n"
            "XM2 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert len(devices(join_fingers(text))) == 2


def test_subcircuits_are_joined_apart():
    text = FINGERS + FINGERS.replace("cell", "other")
    assert len(devices(join_fingers(text))) == 4


@pytest.mark.parametrize("text", [
    ".subckt cell VSS A Y\nX0 Y A VSS VSS sg13_lv_nmos w=3q l=0.26u\n.ends\n",
    ".subckt cell VSS A Y\nX0 Y A VSS VSS sg13_lv_nmos w=3u\n+ l=0.26u\n.ends\n",
    ".subckt cell VSS A Y\nX0 Y A VSS VSS sg13_lv_nmos w=3u l=0.26u\n",
    "X0 Y A VSS VSS sg13_lv_nmos w=3u l=0.26u\n.ends\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        join_fingers(text)


# three fingers of unequal junctions, and the same joined, charged through 10 kohm
SIMULATED = """* joined fingers
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
.subckt fingers D G S
X0 D G S S sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.26u
X1 S G D S sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.26u
X2 D G S S sg13_lv_nmos ad=0.86p pd=4.9u as=0.57p ps=3.38u w=3u l=0.26u
.ends
vin in 0 pulse(0 1.2 0.1n 20p 20p 5n 10n)
vg g 0 {gate}
r1 in d1 10k
x1 d1 g 0 fingers
.control
set num_threads=1
tran 1p 1.5n
meas tran v_early find v(d1) at=0.15n
.endc
.end
"""


def early_voltage(tmp_path, text, name):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT/ihp-sg13g2",
                                                                                             str(kit)))
    (tmp_path / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^v_early\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found.group(1))


@pytest.mark.parametrize("gate", [0.0, 1.2])
def test_joined_fingers_simulate_as_the_fingers(tmp_path, gate):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = SIMULATED.replace("{models}", str(kit / "libs.tech/ngspice/models")).replace("{gate}", str(gate))
    fingers = early_voltage(tmp_path, text, "fingers")
    joined = early_voltage(tmp_path, join_fingers(text), "joined")
    assert "m=3" in join_fingers(text)
    assert joined == pytest.approx(fingers, rel=1e-5)
