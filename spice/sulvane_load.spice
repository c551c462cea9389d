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

* replica pad capacitance, half MIM and half MOS gate capacitance
* The replica's step size follows its rppd fully, the output's only half beside the board's fixed 50 ohm, and the
* detector reads a larger step as earlier. Gate capacitance falls at the slow corner (thicker oxide) where the rppd
* and MIM rise, so this mix lets the replica's edge follow the corners partway and balance that size error: a
* thermometer step's reading turns within 1.5 ps of zero at the nine points (pd, real_flip_ps), where an all-MIM
* replica left it 2.9 ps off at the fast corner. 18.6 um square MIM (519 fF) and 86 um of 0.5 um gate (about 540 fF,
* in strong inversion at avdd) centre it at typical, 27 C, with the extracted array and the board's 300 fF pad.
Xreplica_p_pad replica_p vss cap_cmim w=18.6u l=18.6u m=1
Xreplica_n_pad replica_n vss cap_cmim w=18.6u l=18.6u m=1
Xreplica_p_gate vss replica_p vss vss sg13_lv_nmos w=86u l=0.5u ng=43 m=1
Xreplica_n_gate vss replica_n vss vss sg13_lv_nmos w=86u l=0.5u ng=43 m=1

.ends sulvane_load
