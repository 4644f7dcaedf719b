"""Measurements and the ngspice driver of the Lewleak benches."""
