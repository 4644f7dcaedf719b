"""static_power: whole neuron at code 2, clock running, no input; mean supply power over 100 cycles."""

from lewleak import spice, stimulus

STOP = 2.6e-6
START = 0.6e-6


def main():
    body = stimulus.running_neuron(2, None) + """
.control
save vdd#branch vdd
{tran}
meas tran idd avg vdd#branch from=%g to=%g
meas tran vsupply avg v(vdd) from=%g to=%g
let power = -idd * vsupply * 1e6
echo "power = $&power"
.endc
""" % (START, STOP, START, STOP)
    log, step = spice.run_clocked("power", body, STOP)
    spice.report(power_uw=spice.value(log, "power"), step_limit_ns=step * 1e9)


if __name__ == "__main__":
    spice.bench("static_power", main)
