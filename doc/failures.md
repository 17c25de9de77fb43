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

## Q pair started half a carrier period late at ss_cold
In the first full run, pa_phase at ss_cold put lines 1, 3, 5 and 7 at 180 degrees from their
places while tt, ss_hot and both ff corners were within 0.1 degree. The Q pair had started one LO
period off, which is the wrong order that the release is there to prevent. A run of the enable
network and divider alone at ss_cold showed the cause: the release path (gated LO clock, hvt
flip-flop, then PARK and PARKB one after the other) takes 900 ps from the LO edge, so PARKB arrives
after the master latch has turned transparent. The master then drives one output while the other
is still held, and the pair can be left in a state with both outputs at one level.

Not fixed yet. The release has to finish inside the half LO period in which the master is opaque:
PARK and PARKB from the flip-flop's two storage nodes at once, a faster clock gate, and a Q release
sample with more setup margin. The rows that this moves stand in signoff/pending until then.

## I pair did not start at ss_cold with VDD_D low
The lo_path bench at ss_cold with VDD_D at 1.60 V found no edge on the NMOS gate: the I master's
output sat between 1.2 and 1.6 V and the slave's near ground, while at 1.64 V the pair divided
normally. A run of the enable network and divider alone at ss_cold showed the same thing after the
release, with both outputs of a latch at one level. The differential latch has no way out of that
state once it is there, because its weak keepers only hold it.

Not fixed yet. It is the same release hazard as above made worse by the latch's margin at the
slow corner, so both are taken together: a release that completes in the opaque half period, and
keepers strong enough to resolve a latch left at one level.
