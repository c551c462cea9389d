* Sulvane output terminations and replica load

.subckt sulvane_load outp outn replica_p replica_n avdd vss

* output terminations
* 20 um wide for 0.4 mA/um at full scale (8 mA), 3.58 um long for 50 ohm at typical
Xoutp_termination avdd outp vss rppd w=20u l=3.58u b=0 m=1
Xoutn_termination avdd outn vss rppd w=20u l=3.58u b=0 m=1

* replica terminations, 25 ohm a side
Xreplica_p_termination_a avdd replica_p vss rppd w=20u l=3.58u b=0 m=1
Xreplica_p_termination_b avdd replica_p vss rppd w=20u l=3.58u b=0 m=1
Xreplica_n_termination_a avdd replica_n vss rppd w=20u l=3.58u b=0 m=1
Xreplica_n_termination_b avdd replica_n vss rppd w=20u l=3.58u b=0 m=1

* replica pad capacitance
* 792 fF matches 860 fF on each output at mid code (pad, output tree and 19 switch drains) less
* the replica wire and its one switch drain, so MSB0 sees the same 25 ohm time constant as a cell.
Xreplica_p_pad replica_p vss cap_cmim w=22.93u l=22.93u m=1
Xreplica_n_pad replica_n vss cap_cmim w=22.93u l=22.93u m=1

.ends sulvane_load
