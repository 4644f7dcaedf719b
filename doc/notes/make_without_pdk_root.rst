Make without the kit's path in the environment
==============================================

``make`` in a fresh clone, run with only HOME and PATH set, stopped at the control logic's netlist
with "ctrl_netlist: PDK_ROOT is not set", after the venv had been built. The scripts read the kit
from $PDK_ROOT and the flow from $FLOW_HOME, and only .ci/run gave PDK_ROOT a default, so a new
user without the machine's login environment could not build. The Makefile now exports both with
the machine's paths (/opt/pdk and /opt/orfs/flow) unless the environment already names them, and
the scripts still stop when the kit is missing there.
