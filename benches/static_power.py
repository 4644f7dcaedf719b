"""static_power: whole neuron at code 2, clock running, no input; mean power over 100 cycles."""

import numpy as np

from lewleak import measure, spice, stimulus

STOP = 2.6e-6
START = 0.6e-6


def main():
    # A CMOS clock driver on vdd draws from its supply the charge that it pushes into the clock
    # pin while the clock rises and stays high. The bench's source takes back through the 50 ohm
    # what the pin returns on the falling edge, so the pin's share is vdd times the charge of
    # the rising and high halves, not the source's net power. The charge is taken over those
    # halves rather than from the current's sign, which would rectify the alternation of a
    # trapezoidal step's current (design note "Whole-neuron runs stopped at clock edges").
    body = stimulus.running_neuron(2, None) + """
.control
set wr_singlescale
set wr_vecnames
save vdd#branch vdd vclk_src#branch
{tran}
let supply = -v(vdd) * vdd#branch
let drive = -vclk_src#branch
meas tran supply_power avg supply from=%g to=%g
let supply_uw = supply_power * 1e6
echo "supply_uw = $&supply_uw"
wrdata clock.dat drive
.endc
""" % (START, STOP)
    run = spice.run_clocked("power", body, STOP)
    supply = spice.value(run.log, "supply_uw")
    table = spice.read_table(spice.corner()["dir"] / "clock.dat")
    period = stimulus.CLOCK_PERIOD
    first = np.ceil((START - stimulus.CLOCK_DELAY) / period)
    rises = stimulus.CLOCK_DELAY + period * np.arange(first, first + round((STOP - START) / period))
    charge = measure.window_charge(table["time"], table["drive"], rises, rises + period / 2)
    clock = spice.corner()["vdd"] * charge / (STOP - START) * 1e6
    if supply <= 0 or clock <= 0:
        raise ValueError("a source takes power in: supply %g uW, clock %g uW" % (supply, clock))
    spice.report(
        power_uw=supply + clock,
        supply_uw=supply,
        clock_uw=clock,
        step_limit_ns=run.step_limit * 1e9,
        accepted_points=run.accepted_points,
    )


if __name__ == "__main__":
    spice.bench("static_power", main)
