* core
.subckt core vdd vss in out
xamp in out vdd vss amp
xbias out vdd vss bias
.ends core
