import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

FINGERS = """* three fingers of one pmos, the middle one drawn the other way round, and a capacitor
X0 n1 g s vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.02p ps=6.68u w=4u l=0.26u pre_layout=0
X1 s g n1 vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X2 n1 g s vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.02p ps=6.68u w=4u l=0.26u pre_layout=0
X3 n1 g s vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.26u pre_layout=0
C0 n1 vss 1e-15
""".splitlines()


def test_parallel_fingers_become_one_device_with_their_sums():
    merged, fingers, devices = merge_fingers.merge(FINGERS)
    assert (fingers, devices) == (4, 2)
    words = merged[1].split()
    params = dict(w.split("=") for w in words[6:])
    assert words[1:6] == ["n1", "g", "s", "vdd", "sg13_lv_pmos"]
    assert params["w"] == "4u" and params["m"] == "3"
    # drain n1: 0.76 + 0.76 (the flipped finger's source) + 0.76; source: 1.02 + 0.76 + 1.02
    assert abs(merge_fingers.value(params["ad"]) * 3 - 2.28e-12) < 1e-17
    assert abs(merge_fingers.value(params["as"]) * 3 - 2.80e-12) < 1e-17
    assert merged[-1] == "C0 n1 vss 1e-15"


def test_a_finger_of_another_width_stays_apart():
    merged, _fingers, _devices = merge_fingers.merge(FINGERS)
    assert any(line.startswith("X3 ") and "m=1" in line for line in merged)
