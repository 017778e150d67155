* TANK WIRE LOADS
* The drawn I/Q core's tank net wiring, as in its intercept bench.
Cwire_p tank_p 0 192.1f
Cwire_n tank_n 0 186.1f
