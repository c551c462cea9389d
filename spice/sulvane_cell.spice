* Sulvane cell

.subckt sulvane_cell data clock gate_p gate_n dvdd vss

* Delay the data, then retime and drive
* The front end launches the data on the falling clock edge. The 0.18 ns delay moves each change past the cell's
* own output crossing, while it still comes well before the next group clock edge, at every corner and trim code.
xdata_delay data data_delayed dvdd vss sulvane_data_delay
xlatch data_delayed clock gate_p gate_n dvdd vss sulvane_latch

* Estimate the local wiring
* Group clock spur about 40 um, data spur from the front end's buffer about 60 um, driver to switch gates about
* 30 um each; 0.2 fF/um to substrate for lower metal. Capacitance only, as the array is to be extracted.
xwire_clock clock vss cparasitic C=8f
xwire_data data vss cparasitic C=12f
xwire_gate_p gate_p vss cparasitic C=6f
xwire_gate_n gate_n vss cparasitic C=6f
.ends sulvane_cell
