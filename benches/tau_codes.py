"""tau_codes: membrane decay from rest + 100 mV at each code, and the membrane capacitance."""

from lewleak import measure, membrane, spice, stimulus


def lock():
    """Lock error and the code-1 unit against the replica's mean unit, from four operating points.

    vmem is held by a bench source at v(m), so the unit sees the replica's drain voltage, and then
    at rest for the offset current. A last point pulls vg to ground through a bench resistor,
    which turns the replica off and leaves only the divider on vtop.
    """
    body = stimulus.idle_neuron(1) + """
vforce vforce_s 0 %g
rforce vforce_s xneuron.vmem 1
vhold vhold_s 0 0
rhold vhold_s xneuron.xcore.vg 1e15
.control
set wr_singlescale
set wr_vecnames
op
let top = v(vtop)
let rest = v(vrest)
let m = v(xneuron.xcore.m)
let mid = v(xneuron.xcore.mid)
let itop = -vtop_src#branch
wrdata lock1.dat top rest m mid itop
alter vforce dc = m
op
let vunit = v(xneuron.vmem) - v(vrest)
let iunit = -vforce#branch
wrdata lock2.dat vunit iunit
alter vforce dc = v(vrest)
op
let irest = -vforce#branch
let vrest0 = v(xneuron.vmem) - v(vrest)
wrdata lock3.dat irest vrest0
alter rhold = 1
op
let idiv = -vtop_src#branch
let vdiv = v(vtop) - v(vrest)
let vgoff = v(xneuron.xcore.vg)
wrdata lock4.dat idiv vdiv vgoff
.endc
""" % (stimulus.V_REST + 0.05)
    spice.run("lock", body, reset_open=True)
    point = {}
    for k in (1, 2, 3, 4):
        table = spice.read_table(spice.corner()["dir"] / ("lock%d.dat" % k))
        point.update((name, float(column[0])) for name, column in table.items())
    if abs(point["vgoff"]) > 1e-3 or abs(point["vrest0"]) > 1e-4:
        raise ValueError("a bench source did not hold its node")
    ratio = measure.unit_ratio(point["top"], point["rest"], point["m"], point["itop"],
                               point["vdiv"], point["idiv"], point["vunit"], point["iunit"], point["irest"])
    return point["m"] - point["mid"], ratio


def rest_offsets():
    """vmem against vrest at the idle neuron's operating point, every code, from one deck.

    The decay fit's asymptote absorbs the leak's curvature, so the rest offset is taken here.
    """
    supply = spice.corner()["vdd"]
    lines = []
    for units in range(1, 9):
        word = units - 1
        for bit in range(3):
            lines.append("alter vcode%d dc = %g" % (bit, supply if word >> bit & 1 else 0))
        lines.append("op\nlet offset = v(xneuron.vmem) - v(vrest)\necho \"offset%d = $&offset\"" % units)
    body = stimulus.idle_neuron(1) + "\n.control\n%s\n.endc\n" % "\n".join(lines)
    log = spice.run("rest", body, reset_open=True)
    return {units: spice.value(log, "offset%d" % units) for units in range(1, 9)}


def main():
    taus = {}
    asymptote = {}
    for units in range(1, 9):
        taus[units], v_inf = membrane.decay(units)
        asymptote[units] = v_inf - stimulus.V_REST
    rest = rest_offsets()
    spice.report(
        tau_code1_us=taus[1] * 1e6,
        tau_code8_us=taus[8] * 1e6,
        code_error_pct=100 * measure.code_error(taus),
        cmem_pf=membrane.capacitance(1, "cmem1") * 1e12,
        cmem_code8_pf=membrane.capacitance(8, "cmem8") * 1e12,
        rest_offset_mv=1e3 * max(rest.values(), key=abs),
        fit_asymptote_mv=1e3 * max(asymptote.values(), key=abs),
    )
    error, ratio = lock()
    spice.report(lock_error_mv=1e3 * error, unit_ratio=ratio)
    for n in range(2, 8):
        print("tau_code%d_us = %.6g" % (n, taus[n] * 1e6))


if __name__ == "__main__":
    spice.bench("tau_codes", main)
