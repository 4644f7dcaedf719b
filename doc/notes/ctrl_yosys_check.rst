Control netlist check without the cell library
==============================================

The first synthesis script mapped the control logic to the kit cells but stopped at ``check -assert``, which reported spike and mem_rst as used without a driver.
Yosys treated the mapped cells as unknown boxes with no port directions, so the flip-flop outputs did not count as drivers.
Reading the typical Liberty with ``read_liberty -lib`` before the RTL gives the cells their directions, and the check then reports no problems on the 22 cells.
The failing log came from a trial run outside the repository, and flow/ctrl_netlist.py now writes its own log to build/ctrl/yosys.log.
