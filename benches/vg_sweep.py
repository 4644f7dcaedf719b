"""vg_sweep: servo gate voltage from -40 to 125 C at the corner's process and supply (gate headroom)."""

from lewleak import spice, stimulus

TEMPERATURES = range(-40, 126, 15)


def gate(temp):
    name = "vg%+d" % temp
    body = stimulus.idle_neuron(1) + """
.control
op
echo "vg = $&v(xneuron.xcore.vg)"
.endc
"""
    return spice.value(spice.run(name, body, temp=temp, reset_open=True), "vg")


def main():
    vdd = spice.corner()["vdd"]
    gates = {temp: gate(temp) for temp in TEMPERATURES}
    hottest = max(gates, key=gates.get)
    spice.report(vg_max_v=gates[hottest], vg_max_temp_c=hottest, headroom_mv=1e3 * (vdd - 0.1 - gates[hottest]))
    for temp, volts in gates.items():
        print("vg_%s_v = %.4f" % (("m%d" % -temp) if temp < 0 else temp, volts))


if __name__ == "__main__":
    spice.bench("vg_sweep", main)
