* Output network, a lumped model outside the drawn core: series inductor and L-match into 50 ohm.
* The inductor resonates the array (270 units of 34.4 fF, 9.29 pF at tt) and carries the match's
* series arm, so the array sees 27.5 ohm. Every reactive element has a Q of 20 at 433.92 MHz.

.subckt octant_network RF_TOP OUT
Lseries RF_TOP mid 23.6n
Rseries mid OUT 3.22
Cshunt OUT 0 6.63p
Rshunt OUT 0 1106
.ends
