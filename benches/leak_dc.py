"""leak_dc: large-signal leak conductance from rest to 100 mV above it, codes 1 and 8."""

import numpy as np

from lewleak import measure, spice, stimulus


def sweep(units):
    body = "\n".join([
        stimulus.idle_neuron(units),
        "vforce xneuron.vmem 0 dc %g" % stimulus.V_REST,
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save vforce#branch vrest xneuron.xcore.vg
op
echo "vg = $&v(xneuron.xcore.vg)"
let start = v(vrest)
let stop = start + 0.1
dc vforce $&start $&stop 0.001
let ileak = -vforce#branch
wrdata leak%d.dat ileak v(vrest)
.endc
""" % units
    log = spice.run("leak%d" % units, body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / ("leak%d.dat" % units))
    forced = table["v-sweep"]
    current = table["ileak"]
    v_rest = table["v(vrest)"][0]
    i_rest = np.interp(v_rest, forced, current)
    spread, g_lock = measure.conductance_spread(forced, current, v_rest, i_rest)
    return spread, g_lock, spice.value(log, "vg")


def main():
    spread1, g1, gate = sweep(1)
    spread8, g8, _ = sweep(8)
    spice.report(
        spread_pct=100 * max(spread1, spread8),
        spread_code1_pct=100 * spread1,
        spread_code8_pct=100 * spread8,
        g_code1_ns=g1 * 1e9,
        g_code8_ns=g8 * 1e9,
        vg_v=gate,
    )


if __name__ == "__main__":
    spice.bench("leak_dc", main)
