* Transmitter pad

.subckt txpad pad vdd vss
xdesdp vdd pad vss diodevdd_2kv  $ kit 2 kV clamp to vdd
xdesdn vdd pad vss diodevss_2kv  $ kit 2 kV clamp to vss, both about 53 fF at vdd - 0.2 V
xcpad pad vss cap_cmim w=9.85u l=9.85u  $ 146 fF brings the pad to 200 fF
.ends txpad
