* TANK WIRE LOADS
* The drawn core's tank net wiring, as in the intercept bench: every parasitic capacitor on each
* tank net in the extraction, summed and placed to ground.
Cwire_p tank_p 0 173.3f
Cwire_n tank_n 0 171.4f
