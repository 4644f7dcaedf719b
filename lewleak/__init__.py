"""Measurements, ngspice driver and behavioural model of the Lewleak neuron."""
