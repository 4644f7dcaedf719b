"""static_power: whole neuron at code 2, clock running, no input; mean power over 100 cycles."""

from lewleak import spice, stimulus

STOP = 2.6e-6
START = 0.6e-6


def main():
    # A CMOS clock driver on vdd draws from its supply the charge that it pushes into the clock
    # pin. The bench's source takes back through the 50 ohm what the pin returns on the falling
    # edge, so the pin's share is vdd times the charging current, not the source's net power.
    body = stimulus.running_neuron(2, None) + """
.control
save vdd#branch vdd vclk_src#branch
{tran}
let supply = -v(vdd) * vdd#branch
let drive = -vclk_src#branch
let charging = drive * (drive gt 0)
meas tran supply_power avg supply from=%g to=%g
meas tran clock_current avg charging from=%g to=%g
let supply_uw = supply_power * 1e6
let clock_ua = clock_current * 1e6
echo "supply_uw = $&supply_uw"
echo "clock_ua = $&clock_ua"
.endc
""" % (START, STOP, START, STOP)
    run = spice.run_clocked("power", body, STOP)
    supply = spice.value(run.log, "supply_uw")
    clock = spice.corner()["vdd"] * spice.value(run.log, "clock_ua")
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
