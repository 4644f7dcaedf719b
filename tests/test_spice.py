import pytest

from lewleak import spice, stimulus

RUSAGE = """No. of Data Rows : 612934
Accepted timepoints = 612934
Transient timepoints = 612934
"""


def test_accepted_points_reads_the_rusage_line():
    assert spice.accepted_points(RUSAGE) == 612934


def test_accepted_points_tells_accepted_from_rejected():
    log = "Rejected timepoints = 2048\nAccepted timepoints = 1024\n"
    assert spice.accepted_points(log) == 1024
    log = "Accepted timepoints = 2048\nRejected timepoints = 1024\n"
    assert spice.accepted_points(log) == 2048


def test_accepted_points_fails_without_one_clean_count():
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("No. of Data Rows : 612934\n")
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Accepted timepoints = 12\nAccepted timepoints = 34\n")
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Accepted timepoints = 1.2e5x\n")
    with pytest.raises(spice.SimulationError):
        spice.accepted_points("Accepted timepoints = \n")


def fake_runs(monkeypatch, folder, outcomes):
    decks = []

    def run(name, body, **copies):
        decks.append(body)
        failure, points = outcomes[len(decks) - 1]
        log = "Accepted timepoints = %d\n" % points
        (folder / (name + ".log")).write_text(log)
        if failure:
            raise spice.SimulationError("%s failed: %s" % (name, failure))
        return log

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_a_retry_counts_the_points_of_both_attempts(run_folder, monkeypatch):
    decks = fake_runs(monkeypatch, run_folder, [("Timestep too small; time = 5e-06", 700), (None, 3000)])
    result = spice.run_clocked("train", "{tran}", 12e-6)
    assert result.accepted_points == 3700
    assert result.step_limit == spice.CLOCKED_ATTEMPTS[1][0]
    assert "tran 0.5n 1.2e-05 0 %g" % spice.CLOCKED_ATTEMPTS[0][0] in decks[0]
    assert "tran 0.5n 1.2e-05 0 %g" % spice.CLOCKED_ATTEMPTS[1][0] in decks[1]
    assert decks[0].startswith(".option %s rshunt=1e12" % spice.CLOCKED_ATTEMPTS[0][1])
    assert decks[1].startswith(".option %s rshunt=1e12" % spice.CLOCKED_ATTEMPTS[1][1])
    assert spice.NODE_SHUNT == "rshunt=1e12"
    assert "repeated" in (run_folder / "retries.log").read_text()


def test_a_clean_run_counts_its_own_points(run_folder, monkeypatch):
    fake_runs(monkeypatch, run_folder, [(None, 3000)])
    result = spice.run_clocked("train", "{tran}", 12e-6)
    assert (result.accepted_points, result.step_limit) == (3000, spice.CLOCKED_ATTEMPTS[0][0])


def test_other_failures_are_not_retried(run_folder, monkeypatch):
    decks = fake_runs(monkeypatch, run_folder, [("singular matrix", 10), (None, 3000)])
    with pytest.raises(spice.SimulationError):
        spice.run_clocked("train", "{tran}", 12e-6)
    assert len(decks) == 1


def test_the_last_limit_is_not_retried(run_folder, monkeypatch):
    failure = ("Timestep too small", 10)
    decks = fake_runs(monkeypatch, run_folder, [failure] * (len(spice.CLOCKED_ATTEMPTS) + 1))
    with pytest.raises(spice.SimulationError):
        spice.run_clocked("train", "{tran}", 12e-6)
    assert len(decks) == len(spice.CLOCKED_ATTEMPTS)


def fake_ngspice(monkeypatch, folder):
    (folder / "header.spice").write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    done = type("Done", (), {"returncode": 0, "stdout": "", "stderr": ""})
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: done)


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def test_reset_open_takes_the_switch_gate_off_mem_rst(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, run_folder)
    spice.run("idle", "* idle body", reset_open=True)
    lines = instances((run_folder / "idle.neuron.sp").read_text())
    assert "mem_rst" not in lines["xreset"] and stimulus.RESET_GATE in lines["xreset"]
    assert "mem_rst" in lines["xctrl"]
    assert stimulus.reset_switch_open() in (run_folder / "idle.sp").read_text()


def test_the_switch_stays_on_mem_rst_by_default(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, run_folder)
    # a body that names the gate node does not change the neuron
    spice.run("running", "* " + stimulus.reset_switch_open())
    assert (run_folder / "running.neuron.sp").read_text() == spice.NEURON.read_text()
    assert stimulus.RESET_GATE not in instances(spice.neuron_netlist(False))["xreset"]
    deck = (run_folder / "running.sp").read_text()
    assert deck.count(stimulus.reset_switch_open()) == 1


def test_reset_open_needs_the_neuron(run_folder, monkeypatch):
    fake_ngspice(monkeypatch, run_folder)
    with pytest.raises(ValueError):
        spice.run("block", "* block body", top=False, reset_open=True)


def test_idle_bodies_leave_the_gate_to_the_run():
    assert stimulus.RESET_GATE not in stimulus.idle_neuron(1)
    assert stimulus.RESET_GATE not in stimulus.running_neuron(2, 10e6)
