Logic flow with a relative run folder
=====================================

Run by hand in CI's environment with ``SIGNOFF_DIR=build/logic_flow_ci``, flow/logic_flow.py failed
with a missing 6_final.gds although the flow had finished. The flow's make runs inside the work
folder, so the relative WORK_HOME passed to it was taken from there and the results were written
one level deeper. The script now makes the folder absolute before it starts the flow. signoff
itself passes an absolute folder, and its runs were not affected.
