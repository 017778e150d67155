* TANK WIRE LOADS
* The wiring capacitance of each tank net in the drawn core, summed over every parasitic
* capacitor on it in signoff extract signoff/oshmix.toml oshmix (173.3 fF on tank_p and 171.4 fF
* on tank_n). The parts to the other tank net and to the quad sources are placed to ground too.
* The device junctions are in the schematic already.
Cwire_p tank_p 0 173.3f
Cwire_n tank_n 0 171.4f
