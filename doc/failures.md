# Design failures

Each entry is a failure met while building the design, with its cause and the fix.

## Array cells gave a quarter of their power
The first full-code run at tt gave 5.9 dBm and 23 % drain efficiency. The bottom plates of the
16-unit cells followed the top plate instead of the rails. Each cell instantiated one slice with
`m = N`, and ngspice applied that multiplier to the MIM capacitor but not to the kit's MOSFETs,
which are subcircuits themselves. So sixteen capacitors hung on one unit's switch.

Fix: octant_slice takes a parameter `units` that reaches every device line as its own `mult` and
`m`. The kit then also scales the devices' mismatch as for N units in parallel. With this,
a 16-unit cell alone delivered its share of 12.0 dBm.

## Switch supply lost in the signoff deck
Under signoff the same deck gave no carrier, and VDD_PA delivered no current. signoff defines the
corner parameter `vdd_pa`, and inside a subcircuit that has parameters (octant_slice) ngspice put
the parameter's value in place of the node named VDD_PA. Every slice then had a floating supply.

Fix: the switch supply is the node VPA in every netlist. VDD_PA stays the port's name in the
documents.

## Header with no model
A 4,000 um header as one device has no bin in the kit's pfet_01v8_hvt model, and ngspice stopped
with "could not find a valid modelname". Fix: 800 fingers of 5 um as `m = 800`.
