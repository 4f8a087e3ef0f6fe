source [file join [file dirname [info script]] place.tcl]

cellname create flow_test
load flow_test

# devices
device xmp sg13_lv_pmos -5 0 w 1.0 l 0.13 nf 1 botc 0
device xmn sg13_lv_nmos 0 0 w 1.0 l 0.13 nf 2 botc 0 conn_gates 1
device xr rppd 4 0 w 0.5 l 5.0 bar 0 guard 0
device xc cap_cmim 12 0 w 5.0 l 5.0

# wells and ties
rect nwell -6.2 -1.2 -3.2 1.6
tie n -3.9 -0.4 -3.74 0.4
rect m1 -4.8 -0.2 -3.7 0.2
tie p -1.0 -2.0 1.0 -1.84

# gate
pin g m2 -5.1 0.48 0.51 0.77

# pmos drain and source
stack 2 3 -5.355 -0.46 -5.155 0.27
pin c m3 -5.355 -3.0 -5.155 0.27
pin vdd m2 -4.845 -3.0 -4.645 0.27

# nmos drains to the resistor
stack 2 3 -0.61 -0.46 -0.41 0.27
stack 2 3 0.41 -0.46 0.61 0.27
rect m3 -0.61 -0.1 4.18 0.1
rect m3 3.82 -3.0 4.18 0.1
rect m2 3.82 -3.0 4.18 -2.555
stack 2 3 3.82 -3.0 4.18 -2.555
pin a m2 3.82 2.555 4.18 3.5

# nmos source to the capacitor top plate
rect m2 -0.1 -4.0 0.1 0.27
pin b m2 -0.1 -4.0 6.7 -3.6
rect m2 6.1 -4.0 6.7 0.3
stack 2 5 6.1 -0.3 6.7 0.3
rect m5 5.9 -0.5 6.9 0.5
rect via5 5.9 -0.5 6.9 0.5
rect m6 5.5 -0.82 14.5 0.82

# substrate and bottom plate
stack 1 2 -0.95 -2.05 -0.75 -1.79
rect m2 -0.95 -5.0 -0.75 -1.6
rect m5 11.5 -5.0 12.5 -3.0
stack 2 5 11.7 -4.8 12.3 -4.2
pin vss m2 -0.95 -5.0 12.5 -4.6

write_gds build/layout/flow_test.gds
quit -noprompt
