"""tau_trim: the membrane trim chosen as a tester would at 27 C, then every code at the chosen trim."""

from pathlib import Path

from lewleak import measure, membrane, spice, stimulus

TRIM_TEMPERATURE = 27

TRIM = Path(__file__).resolve().parents[1] / "circuits" / "lewleak_trim.sp"


def _own(temp):
    # the corner's own temperature is passed as None, so that its runs keep their plain names
    return None if temp == spice.corner()["temp"] else temp


class Decays:
    """Fitted tau by code, trim and temperature, each decay simulated once.

    The decays of one trim and temperature share a run. The first run at each temperature takes
    codes 1 and 8 from scratch and keeps their end states, which start every later operating point
    at that temperature, and so spare most of them the gmin stepping.
    """

    def __init__(self):
        self.found = {}
        self.starts = {}

    def run(self, codes, word, temp=None):
        temp = _own(temp)
        wanted = [units for units in codes if (units, word, temp) not in self.found]
        if temp not in self.starts and 1 in wanted and 8 in wanted:
            self._measure((1, 8), word, temp, keep_ends=True)
            ends = [membrane.decay_name(units, temp, word) for units in (1, 8)]
            self.starts[temp] = membrane.start(ends, "start" + membrane.suffix(temp))
            wanted = [units for units in wanted if units not in (1, 8)]
        if wanted:
            self._measure(wanted, word, temp, start=self.starts.get(temp))

    def _measure(self, codes, word, temp, **options):
        name = "decays%s%s" % ("".join(str(units) for units in codes), membrane.suffix(temp, word))
        for units, (tau, _) in membrane.decays(name, codes, temp, word, **options).items():
            self.found[(units, word, temp)] = tau

    def __call__(self, units, word, temp=None):
        temp = _own(temp)
        if (units, word, temp) not in self.found:
            self.run([units], word, temp)
        return self.found[(units, word, temp)]


def search(tau):
    """Trim at 27 C: tau(1) and tau(8) at the default code, a pick, and one step either way if it helps.

    Returns (untrimmed taus, chosen code, tau(1) at 27 C at that code).
    """
    tau.run((1, 8), stimulus.DEFAULT_TRIM, TRIM_TEMPERATURE)
    untrimmed = {units: tau(units, stimulus.DEFAULT_TRIM, TRIM_TEMPERATURE) for units in (1, 8)}
    target = membrane.trim_aim(untrimmed[1], untrimmed[8])
    word = membrane.trim_pick(untrimmed[1], stimulus.DEFAULT_TRIM, target)
    trimmed = tau(1, word, TRIM_TEMPERATURE)

    step = trimmed / (membrane.TRIM_FIXED_STEPS + word)
    if abs(trimmed - target) > step / 2:
        other = word + (1 if trimmed < target else -1)
        if 0 <= other <= membrane.TOP_TRIM:
            corrected = tau(1, other, TRIM_TEMPERATURE)
            if abs(corrected - target) < abs(trimmed - target):
                word, trimmed = other, corrected
    return untrimmed, word, trimmed


def trim_leak():
    """Worst current that the trim draws from vmem, 100 mV above rest, at trim 0, default and 63.

    Taken on the trim's schematic, because the extracted core holds it flat and extraction adds
    only capacitance, which carries no dc current.
    """
    words = (0, stimulus.DEFAULT_TRIM, membrane.TOP_TRIM)
    lines = []
    for word in words:
        for bit in range(stimulus.TRIM_BITS):
            lines.append("alter vtrim%d dc = %s" % (bit, spice.corner()["vdd"] if word >> bit & 1 else 0))
        lines.append("op\nlet leak = -vforce#branch\necho \"leak%d = $&leak\"" % word)
    # a schematic netlist of the core holds the trim already
    cells = spice.corner()["netlist"].read_text()
    include = "" if ".subckt lewleak_trim " in cells.lower() else ".include %s" % TRIM
    body = "\n".join([
        include,
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vrest vrest 0 %g" % stimulus.V_REST,
        "vforce vmem 0 %g" % (stimulus.V_REST + membrane.STEP),
        stimulus.trim(),
        "xtrim vdd vss vmem vrest trim0 trim1 trim2 trim3 trim4 trim5 lewleak_trim",
        ".control",
        *lines,
        ".endc",
    ])
    log = spice.run("trim_leak", body, top=False)
    return max(abs(spice.value(log, "leak%d" % word)) for word in words)


def main():
    tau = Decays()
    untrimmed, word, searched = search(tau)
    tau.run(range(1, 9), word)
    taus = {units: tau(units, word) for units in range(1, 9)}
    cmem = membrane.capacitances(1, "cmem", {"cmem_trim": word, "cmem_bottom": 0, "cmem_top": membrane.TOP_TRIM})

    spice.report(
        trim_code=word,
        cmem_pf=cmem["cmem_trim"] * 1e12,
        cmem_bottom_pf=cmem["cmem_bottom"] * 1e12,
        cmem_top_pf=cmem["cmem_top"] * 1e12,
        untrimmed_tau_code1_us=untrimmed[1] * 1e6,
        untrimmed_tau_code8_us=untrimmed[8] * 1e6,
        search_tau_code1_us=searched * 1e6,
        tau_code1_us=taus[1] * 1e6,
        tau_code8_us=taus[8] * 1e6,
        tau_ratio=taus[1] / taus[8],
        code_error_pct=100 * measure.code_error(taus),
        trim_leak_pa=trim_leak() * 1e12,
    )
    for n in range(2, 8):
        print("tau_code%d_us = %.6g" % (n, taus[n] * 1e6))


if __name__ == "__main__":
    spice.bench("tau_trim", main)
