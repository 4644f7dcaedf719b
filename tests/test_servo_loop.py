import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("servo_loop", Path(__file__).parents[1] / "benches" / "servo_loop.py")
servo_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(servo_loop)

EXTRACTED = """.subckt lewleak_core vdd vss vmem vrest vtop vth clk code0 code1 code2 ib_srv ib_pre cmp
X1 net_1 vg vss rppd l=100u w=0.5u b=0
X2 vg xservo_x1 net_2 vss sg13_lv_nmos w=2u l=10u
X3 vg ib_srv vdd vdd sg13_lv_pmos w=2u l=4u
X4 m vg net_3 vss sg13_lv_nmos w=0.15u l=10u
X5 vg xarray_e0 xarray_g0 vss sg13_lv_nmos w=0.3u l=0.13u
X6 xservo_x1 m xservo_tail vdd sg13_lv_pmos w=5u l=2.5u
X7 vg vss cap_cmim l=40u w=40u
Cw1 vg xservo_x1 1e-15
Cw2 m vg 1e-14
.ends
"""


def lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


def test_extracted_break_moves_the_servo_output_alone():
    moved = lines(servo_loop.break_loop(EXTRACTED))
    assert moved["X1"][2] == "vg_drv"
    assert moved["X2"][1] == "vg_drv"
    assert moved["X3"][1] == "vg_drv"
    assert moved["Cw1"][1] == "vg_drv"
    assert moved["X4"][2] == "vg"
    assert moved["X5"][1] == "vg"
    assert moved["X7"][1] == "vg"
    assert moved["Cw2"][2] == "vg"


def test_schematic_break_moves_the_servo_port():
    text = ".subckt lewleak_core vdd vss\nxservo vdd vss m mid vg ib_srv lewleak_servo_amp\n.ends\n"
    assert "xservo vdd vss m mid vg_drv ib_srv lewleak_servo_amp" in servo_loop.break_loop(text)


def test_pair_fingers_are_the_pmos_gates_on_m():
    assert servo_loop.pair_devices(EXTRACTED) == ["xneuron.xcore.x6"]


def test_core_without_servo_output_fails():
    with pytest.raises(ValueError):
        servo_loop.break_loop(EXTRACTED.replace("xservo_x1", "net_9").replace("ib_srv vdd vdd", "net_8 vdd vdd"))
    with pytest.raises(ValueError):
        servo_loop.break_loop("* no core\n")
