# DRC of the bus-exit floorplans that tests/test_block_exits.py draws into build/gds/.
kind = "analog"
kit = "sky130"

[library]
cells = ["bus_exit_up", "bus_exit_down"]
layout = "build/gds/{cell}.gds"
schematic = ""
