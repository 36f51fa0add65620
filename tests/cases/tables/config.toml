[library]
cells = ["gerlna_core"]
layout = "build/gds/{cell}.gds"
schematic = "netlist/{cell}.spice"
