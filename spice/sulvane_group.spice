* Sulvane timing group

.subckt sulvane_group clock_in clock_out data trim0 trim1 trim2 trim3 vstarve_n vstarve_p gate_p gate_n dvdd vss
xdelay clock_in clock_out trim0 trim1 trim2 trim3 vstarve_n vstarve_p dvdd vss sulvane_delay
xcell data clock_out gate_p gate_n dvdd vss sulvane_cell

* Load the buffer as the binary group's four cells do
xdummy clock_out dvdd vss sulvane_clock_dummy
.ends sulvane_group
