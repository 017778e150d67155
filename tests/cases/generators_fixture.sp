Vsupply vdd 0 1.8
Rrf_p src_p gate 50
Rrf_n src_n 0 50
Rcoil_p coil_p drain 15
Rcoil_n coil_n 0 15
xdut vdd 0 gate drain stage
