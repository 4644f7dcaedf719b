"""servo_startup: supply ramp from zero with the gate line at 0 V; time until the replica holds lock."""

from lewleak import measure, spice, stimulus

STOP = 30e-6
RAMP = 1e-6
BAND = 1e-3
SEGMENTS = 200


def main():
    # The supply and reference ramps are drawn in SEGMENTS pieces, each ending in a breakpoint,
    # which holds the step near 5 ns while the supply comes up and leaves the 50 ns limit for the
    # settling after it. With the ramp as one piece the schematic stopped at fs, 1.32 V, -40 C on
    # the stopped clock's node (design note "Start-up run stopped on the clock node at a
    # crossing").
    body = stimulus.idle_neuron(1, ramp=RAMP, segments=SEGMENTS) + """
.control
set wr_singlescale
set wr_vecnames
save xneuron.xcore.m xneuron.xcore.mid xneuron.xcore.vg
tran 10n %g 0 50n uic
let error = v(xneuron.xcore.m) - v(xneuron.xcore.mid)
wrdata startup.dat error v(xneuron.xcore.vg)
.endc
""" % STOP
    spice.run("startup", body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / "startup.dat")
    time, error = table["time"], table["error"]
    settle = measure.settle_time(time, error, error[-1], BAND)
    spice.report(settle_us=settle * 1e6, vg_v=table["v(xneuron.xcore.vg)"][-1],
                 lock_error_mv=error[-1] * 1e3)


if __name__ == "__main__":
    spice.bench("servo_startup", main)
