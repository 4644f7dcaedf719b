import math
import re
import subprocess
from pathlib import Path

import pytest

from lewleak import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
BOLTZMANN = 1.380649e-23

# Each deck's .control block runs on a stand-in circuit of plain elements whose noise is known,
# with the node and source names that the block reads.
MEMBRANE = """
vdd vdd 0 1.2
vrest vrest 0 0.2
vcode code 0 0
rleak vmem vrest 4meg
cmem vmem 0 2p
iprobe 0 vmem dc 0 ac 1
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg noisy=0
"""

# two transconductors of 100 uS into 100 kohm and 1 pF, one for each output
COMPARATOR = """
.subckt comparator inp inn
gp 0 outp inp inn 100u
rp outp 0 100k
cp outp 0 1p
gn 0 outn inn inp 100u
rn outn 0 100k
cn outn 0 1p
.ends
.subckt core vmem vth
xcmp vmem vth comparator
.ends
xcore vmem vth core
vmem vmem 0 0.3
vth vth 0 0.3 ac 1
"""


def control(deck):
    text = (BENCHES / deck).read_text()
    found = re.findall(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert len(found) == 1
    return found[0]


def run(tmp_path, deck, circuit, temp):
    path = tmp_path / "stand_in.sp"
    path.write_text("stand-in\n.temp %g\n%s\n%s\n.end\n" % (temp, circuit, control(deck)))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("temp", [27, 125])
def test_membrane_deck_gives_kt_over_c_of_an_rc(tmp_path, temp):
    log = run(tmp_path, "noise_membrane.sp", MEMBRANE, temp)
    ktc = math.sqrt(BOLTZMANN * (temp + 273.15) / 2e-12) * 1e6
    assert spice.value(log, "cmem_pf") == pytest.approx(2.0, rel=1e-3)
    assert spice.value(log, "ktc_uv") == pytest.approx(ktc, rel=1e-3)
    # 100 Hz to 1 GHz holds all but 0.3 % of the power under a 20 kHz pole
    assert spice.value(log, "noise_code1_uv") == pytest.approx(ktc, rel=0.01)
    assert spice.value(log, "ktc_ratio_code1") == pytest.approx(1.0, rel=0.01)
    assert spice.value(log, "rest_offset_mv") == pytest.approx(0.0, abs=1e-6)


def test_comparator_deck_refers_output_noise_to_the_input(tmp_path):
    log = run(tmp_path, "noise_comparator.sp", COMPARATOR, 27)
    # differential gain 2 gm R = 20; two outputs of kT/C each on 1 pF
    gain = 20.0
    output = math.sqrt(2 * BOLTZMANN * 300.15 / 1e-12)
    density = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * 1e5) / gain
    assert spice.value(log, "preamp_gain") == pytest.approx(gain, rel=1e-3)
    assert spice.value(log, "noise_uv") == pytest.approx(output / gain * 1e6, rel=0.01)
    assert spice.value(log, "density_1mhz_nv") == pytest.approx(density * 1e9, rel=0.01)
