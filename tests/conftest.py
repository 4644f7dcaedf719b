import pytest


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, with its run folder in tmp_path."""
    for key, value in (("CORNER", "tt"), ("VDD", "1.2"), ("TEMP", "27"), ("HEADER", "header.spice"),
                       ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv("SIGNOFF_" + key, value)
    return tmp_path
