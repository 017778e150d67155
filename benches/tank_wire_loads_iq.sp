* TANK WIRE LOADS
* The same sums for the drawn I/Q core, from signoff extract signoff/oshmix_iq.toml oshmix_iq
* (192.1 fF on tank_p and 186.1 fF on tank_n).
Cwire_p tank_p 0 192.1f
Cwire_n tank_n 0 186.1f
