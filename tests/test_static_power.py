import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "static_power.py"
spec = importlib.util.spec_from_file_location("static_power", SCRIPT)
static_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(static_power)

FLAT_CORE = """* extracted
.subckt lewleak_core vdd vss vmem vrest vtop vth clk code0 code1 code2 ib_srv ib_pre cmp
X7 xcmp_xlat_q xcmp_outn xcmp_xlat_tail vdd sg13_lv_pmos w=1u l=0.5u
X8 xarray_e0 xarray_n0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
X15 vdd cmp xcmp_xlat_outn vdd sg13_lv_pmos w=1.12u l=0.13u
X17 xservo_tail ib_srv vdd vdd sg13_lv_pmos w=2u l=4u
X46 vdd ib_pre ib_pre vdd sg13_lv_pmos w=4u
+ l=2u
X50 xcmp_xpre_tail ib_pre vdd vdd sg13_lv_pmos w=4u l=2u
X60 vmem vrest vss vss sg13_lv_nmos w=1u l=1u
C1 vdd vmem 1f
.ends lewleak_core
.subckt lewleak_mirror vdd vss iref ib_in ib_srv ib_pre
.ends
"""


def test_flat_core_devices_go_to_their_blocks():
    cells, blocks = static_power.split_core(FLAT_CORE)
    assert blocks == ["latch", "array", "servo", "preamp"]
    assert "X46 vdd_preamp ib_pre ib_pre vdd_preamp sg13_lv_pmos w=4u l=2u" in cells
    assert "X8 xarray_e0 xarray_n0 vdd_array vdd_array" in cells
    assert "X15 vdd_latch cmp" in cells
    assert "X60 vmem vrest vss vss" in cells
    assert "C1 vdd vmem 1f" in cells
    assert ".subckt lewleak_mirror vdd vss" in cells
    assert "\n.ends lewleak_core\n" in cells
    assert cells.splitlines()[1].endswith(" cmp vdd_latch vdd_array vdd_servo vdd_preamp")


def test_schematic_core_goes_by_instance():
    text = (".subckt lewleak_core vdd vss vmem vth clk ib_pre cmp\n"
            "xcmp vdd vss vmem vth clk ib_pre cmp lewleak_comparator\n.ends\n")
    cells, blocks = static_power.split_core(text)
    assert blocks == ["comparator"]
    assert "xcmp vdd_comparator vss" in cells


def test_core_without_supply_elements_is_refused():
    with pytest.raises(ValueError):
        static_power.split_core(".subckt lewleak_core vdd vss\nC1 vdd vss 1f\n.ends\n")
    with pytest.raises(ValueError):
        static_power.split_core(".subckt lewleak_mirror vdd vss\n.ends\n")


def test_neuron_blocks_get_their_own_pins():
    text, pins = static_power.split_neuron(static_power.spice.neuron_netlist(False), ["preamp"])
    assert pins[-1] == "vdd_preamp"
    assert any(line.startswith("xctrl vdd_logic vss clk") for line in text.splitlines())
    core = [line for line in text.splitlines() if line.startswith("xcore ")][0]
    assert core.split()[1] == "vdd_core"
    assert core.split()[-2:] == ["vdd_preamp", "lewleak_core"]
