* Sulvane binary timing group

.subckt sulvane_binary_group clock_in clock_out data0 data1 data2 data3 trim0 trim1 trim2 trim3 vstarve_n vstarve_p
+ gate_p0 gate_n0 gate_p1 gate_n1 gate_p2 gate_n2 gate_p3 gate_n3 dvdd vss
xdelay clock_in clock_out trim0 trim1 trim2 trim3 vstarve_n vstarve_p dvdd vss sulvane_delay

* Clock the four cells together
xcell0 data0 clock_out gate_p0 gate_n0 dvdd vss sulvane_cell
xcell1 data1 clock_out gate_p1 gate_n1 dvdd vss sulvane_cell
xcell2 data2 clock_out gate_p2 gate_n2 dvdd vss sulvane_cell
xcell3 data3 clock_out gate_p3 gate_n3 dvdd vss sulvane_cell
.ends sulvane_binary_group
