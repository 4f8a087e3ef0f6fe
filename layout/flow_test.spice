* flow_test: one of each kit device that the resonator core uses

.subckt flow_test a b c g vdd vss
XMP c g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN mid g b vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XR a mid vss rppd w=0.5u l=5u m=1 b=0
XC b vss cap_cmim w=5u l=5u m=1
.ends
