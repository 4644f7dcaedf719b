"""tau_spread: split the code-1 time constant's spread in a tau_codes mismatch run over its causes.

Run on the folder that `signoff sim ... tau_codes --samples N --out FOLDER` wrote. ln tau(1) is
regressed on the servo's lock error and on ln of the unit ratio; what neither explains is left
to r_ref, the divider and the membrane capacitance.
"""

import re
import sys
from pathlib import Path

import numpy as np

from lewleak import measure

FIGURES = ("tau_code1_us", "code_error_pct", "lock_error_mv", "unit_ratio")


def samples(folder):
    logs = sorted(Path(folder).glob("spec/tau_codes/*_sample_*/command.log"))
    if len(logs) < 5:
        raise ValueError("%s holds %d sample logs" % (folder, len(logs)))
    table = {name: [] for name in FIGURES}
    for log in logs:
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise ValueError("%s lacks %s" % (log, ", ".join(missing)))
        for name in FIGURES:
            table[name].append(float(found[name]))
    return {name: np.array(values) for name, values in table.items()}


def main(folder):
    table = samples(folder)
    tau = table["tau_code1_us"]
    shares = measure.spread_shares(np.log(tau), {"lock_error": table["lock_error_mv"],
                                                 "unit_ratio": np.log(table["unit_ratio"])})
    print("samples = %d" % len(tau))
    print("tau_code1_sigma_pct = %.3g" % (100 * tau.std(ddof=1) / tau.mean()))
    print("code_error_worst_pct = %.3g" % table["code_error_pct"].max())
    print("lock_error_sigma_mv = %.3g" % table["lock_error_mv"].std(ddof=1))
    print("unit_ratio_sigma_pct = %.3g" % (100 * table["unit_ratio"].std(ddof=1)))
    print("lock_error_slope_pct_per_mv = %.3g" % (100 * shares["lock_error"][0]))
    print("unit_ratio_slope = %.3g" % shares["unit_ratio"][0])
    for name in ("lock_error", "unit_ratio", "remainder"):
        print("%s_share_pct = %.3g" % (name, 100 * shares[name][1]))
    spread = np.log(tau).std(ddof=1)
    for name in ("lock_error", "unit_ratio", "remainder"):
        print("%s_part_pct = %.3g" % (name, 100 * spread * np.sqrt(shares[name][1])))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tau_spread.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except ValueError as error:
        sys.exit("tau_spread: %s" % error)
