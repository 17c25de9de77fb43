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

## LO path still moves 0.78 ps/mV at ss_cold
The ripple row failed at ss_cold (-28.6 dBc) because the LO path moved with VDD_D. The reworked
lo_path bench applies the 21.696 MHz ripple itself and splits the path into three segments, each
timed from the crossing that caused it. Each attempt below is a `signoff sim` of lo_path on the
schematic.

| Attempt | Change | ss_cold, ps/mV (latch, tap and gate, driver) | Run |
|---|---|---|---|
| 1 | none, the first cut's path | 1.378 (0.347, 0.407, 0.625) | commit ee52f55 |
| 2 | LO supply for the latches: 20 ohm, 1.2 nF ahead of a 2000 um hvt header | 0.777 (0.091, 0.199, 0.584) | commit 494dac6 |
| 3 | attempt 2 with the driver's NAND2 as an inverter of the same size, a scratch deck | 0.719 (driver 0.524) | not committed |

The filter took the latch segment from 0.35 to 0.09 ps/mV, and the tap and transmission gate
halved once the line swing stopped following VDD_D. The driver (404 ps at ss_cold) now carries
three quarters of what is left, so removing one stage buys little, because its sizing sets most of
its delay. With the LO supply in, pa_ripple at ss_cold gave -34.12 dBc (commit 494dac6), which
meets the -32 dBc row, while the lo_path budget of 0.6 ps/mV is still missed. The crossings missed
too at ss, -40 C with res and cap low (0.851 ps/mV, where the filter gives only 8 dB) and at sf,
-40 C (0.641 ps/mV). The next steps are the taps on the filtered node, with the AM-PM measured,
and then a supply-compensated stage, which needs a design review first.

## Driver weights and switch gates
The first cut's binary groups lagged the unary cells by 68 ps at ss_hot, and the switch gates
overlapped (GN up to 114 ps after gp). Each attempt was a drive_skew run on the schematic.

| Attempt | Change | Result |
|---|---|---|
| 1 | NAND2 removed, one driver per weight scaled to its load, lvt and standard final stages | spread 76 ps at tt, gates overlap by up to 22 ps on the falling edge |
| 2 | final stages matched in device flavour, tuned at tt | spread 2 ps at tt, 27 ps at ss_hot, because small cells are mostly fixed wire load |
| 3 | dummy gate loads to match the mix of gate and wire load | spread 1.7 ps at tt, 21.7 ps at ss_hot |
| 4 | drivers in whole units with padded loads, taps doubled (commit 880b088) | spread 7.48 ps and skew 36.8 ps at ss_cold, VDD_D power 12.12 mW at tt |
| 5 | taps back to minimum | VDD_D power 10.41 mW at tt, still over 10 mW |
| 6 | drivers at twice the strength | rising lead at ss_cold from 28 to 37 ps down to 22 to 28 ps, VDD_D power too high |
| 7 | a cross-coupled level shifter in each unit, fed by GPI and its fast inverse | rising lead -51 ps and crowbar 61 % at tt, because GPI's slow edges cause long contention |
| 8 | gate stages in each unit from GPI, weak up and strong down for GN, strong up and weak down for gp, driver units with dummies and GPI pads (commit 1ddc187) | see below |

Attempt 8 is the design now. Its drive_skew figures:

| Corner | spread, ps | skew, ps | lead, ps | crowbar, % |
|---|---|---|---|---|
| tt | 3.71 | 10.37 | 8.82 | 0.58 |
| ss_cold | 8.54 | 14.89 | 9.80 | 0.013 |
| ss_hot | 6.27 | 16.18 | 11.92 | 0.32 |
| ff_hot | 3.22 | 16.55 | 11.85 | 2.09 |
| ff_split | 8.28 | 59.05 | 32.47 | 3.47 |

The spread misses 5 ps at ss_cold, ss_hot and ff_split, the crowbar misses 2 % at ff_hot by 0.09
points, and ff_split misses the skew. At ff_split GPI reaches only VDD_D (1.62 V), so the buffer's
hvt PMOS on VDD_PA (1.98 V) turns off late and leaks about 24 uA per 16-unit cell while its input
is high (66 uA in the first cut). At the crossing with VDD_D at 1.98 V and VDD_PA at 1.62 V the
1-unit cell overlaps on the rising edge by 28.6 ps, so drive_skew gives no figure there. Each
small change around attempt 8 (buffer pull-down doubled, buffer pull-up at two units, a larger
first inverter, more dummies as inverters, NMOS-only pads) moved one corner past a limit. The next
step for both split supplies is a level-shifted path in the VDD_PA domain with fast input edges.
