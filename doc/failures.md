# kimos design failures

Each failure met while building the filter is listed with its cause and fix.

## 1 Floating logic outputs

The first SPICE netlist of kimos_ctrl left RANGE_ON and the thermometer line 16
unconnected. Yosys maps an output that equals an input (range_on is range_sel,
therm[16] is trim[4]) to the same net, and a SPICE subcircuit cannot alias two
ports. The synthesis script now inserts a kit buffer on every such connection,
and the netlist writer fails when a port has no cell on it.
