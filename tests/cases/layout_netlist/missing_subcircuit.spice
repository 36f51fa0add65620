* missing_subcircuit
.subckt core vdd vss in out
xamp in out vdd vss amp_fast
.ends core
