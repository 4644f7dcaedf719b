import pytest

from lewleak import membrane


def test_aim_stays_inside_both_bounds():
    assert membrane.trim_aim(8.1e-6, 0.95e-6) == pytest.approx(8.15e-6)
    # a low ratio lowers the aim, so that tau(8) stays under 1 us
    assert membrane.trim_aim(8.1e-6, 1.0e-6 * 8.1 / 8.2) == pytest.approx(8.1e-6)


def test_pick_scales_the_whole_membrane():
    steps = membrane.TRIM_FIXED_STEPS
    word = membrane.trim_pick(6.6e-6, 27, 8.15e-6)
    assert (steps + word) / (steps + 27) == pytest.approx(8.15 / 6.6, abs=0.5 / (steps + 27))
    assert membrane.trim_pick(8.15e-6, 27, 8.15e-6) == 27


def test_pick_holds_to_the_trim_range():
    assert membrane.trim_pick(1e-6, 27, 8.15e-6) == membrane.TOP_TRIM
    assert membrane.trim_pick(20e-6, 27, 8.15e-6) == 0


def test_start_keeps_the_inner_nodes_that_the_code_leaves_alone(run_folder):
    (run_folder / "decay1.nodes").write_text(
        "* Intermediate Transient Solution\n.ic v(code0) = 0\n.ic v(xneuron.vmem) = 0.201\n"
        ".ic v(xneuron.xcore.gate) = 0.7123\n.ic v(xneuron.xcore.xarray_e0) = 0\n")
    (run_folder / "decay8.nodes").write_text(
        ".ic v(code0) = 1.2\n.ic v(xneuron.vmem) = 0.2007\n"
        ".ic v(xneuron.xcore.gate) = 0.7125\n.ic v(xneuron.xcore.xarray_e0) = 1.2\n")
    path = membrane.start(["decay1", "decay8"], "start")
    assert path.read_text() == ".nodeset v(xneuron.xcore.gate)=0.7123\n"


def test_start_needs_node_voltages(run_folder):
    (run_folder / "decay1.nodes").write_text("* nothing\n")
    with pytest.raises(RuntimeError):
        membrane.start(["decay1"], "start")


def test_decays_alter_the_code_between_transients(run_folder, monkeypatch):
    decks = []
    monkeypatch.setattr(membrane.spice, "run", lambda name, body, **options: decks.append(body))
    monkeypatch.setattr(membrane, "_fit", lambda units, name: (membrane.TAU_CODE1 / units, 0.2))
    found = membrane.decays("decays18", (1, 8), start="start.nodeset", keep_ends=True)
    assert set(found) == {1, 8}
    control = decks[0].split(".control")[1]
    assert control.index("alter vcode2 dc = 1.2") < control.index("tran 2.5e-09 5e-06 0 1e-08")
    assert "wrnodev decay8.nodes" in control
    assert ".include start.nodeset" in decks[0]
