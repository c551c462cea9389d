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
* 1039 fF puts MSB0's replica step on a thermometer cell's output step at typical, with the extracted array
* (board pad, 255 fF of output tree and the drains of 19 switches drawn as single fingers): 917 fF left the
* output 2.1 ps late (pd bench, real cells, nominal).
Xreplica_p_pad replica_p vss cap_cmim w=26.27u l=26.27u m=1
Xreplica_n_pad replica_n vss cap_cmim w=26.27u l=26.27u m=1

.ends sulvane_load
