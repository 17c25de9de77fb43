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

Fix: the last release flip-flop of each pair is clocked from the LO pins themselves, and its slave
node is PARK, with PARKB one inverter after it, so both change inside the master's opaque half
period (margins at ss_cold of 61 ps after it opens and 356 ps before it closes, divider_start).
A fifth flip-flop on LO_I gated the Q release at first, because the Q sample otherwise caught a
still-settling I master at ss_cold. It cost two LO periods at every start and was later removed
("Start from sleep took 5 to 7.5 ns from the release"). Only the masters are parked. With this,
pa_phase at ss_cold gave 0.349 deg and pa_wake at ss_cold 13.62 ns on the divider alone
(commit 09ab160).

## I pair did not start at ss_cold with VDD_D low
The lo_path bench at ss_cold with VDD_D at 1.60 V found no edge on the NMOS gate: the I master's
output sat between 1.2 and 1.6 V and the slave's near ground, while at 1.64 V the pair divided
normally. A run of the enable network and divider alone at ss_cold showed the same thing after the
release, with both outputs of a latch at one level. The differential latch has no way out of that
state once it is there, because its weak keepers only hold it.

Fix: each latch takes a tie-break from the other pair's lines while it holds. Two stacks (6 um
pfet, 3 um nfet_01v8_lvt) drive an output only toward the level that the other pair's lines call
for, so they never oppose a complementary state, and with both outputs at one level exactly one
side is driven. The keepers and the clocked hold devices run on the rails, not through the park
head. ngspice has no noise to break such a tie, and on silicon noise would not break it in time.

| Attempt | Change | Result (divider_start, hand runs unless a commit is named) |
|---|---|---|
| 1 | tie-break as single inverters, 0.84/0.42 um, keepers 3/1.5 um, hold clocks through the park head | at tt the I slave stuck with both outputs low, lines at 1.2 to 1.4 V from fighting |
| 2 | the same inverters at 1.5/0.75 um | at ss_cold two stuck cases not ordered within 10 ns |
| 3 | clocks 12/6 um, keepers 4/2 um, tie-break 2/1 um | at ss_cold the Q slave toggled in sleep, since the tie-break beat its keeper |
| 4 | conditional stacks 3/1.5 um with keepers 3/1.5 um (commit 739c429) | ss_cold start 12.93 ns with stuck cases up to 6.43 ns, ss_hot no figure (I slave both low never ordered) |
| 5 | keepers 1/0.5 um, stacks 4/2 um | stuck cases 2 to 5 failed at ss_hot and ss_cold |
| 6 | keepers 2/1 um, stacks 6/3 um, clocks 16/8 um, hold group on the rails (commit 02a73c7) | every stuck case ordered at every corner, worst 4.44 ns at ss_cold |
| 7 | attempt 6 with VDDLO 20 mV low at ss_cold, then the park head and clock device widened (commit fbb86cd) | latch 390 ps, then 329 ps against the 400 ps budget |

## Start from sleep took 5 to 7.5 ns from the release
divider_start holds the time from a release to the right order of all eight lines to 5 ns. Every
stuck case met it at every corner (worst 4.38 ns at ss_cold), but a start from sleep did not:
5.05 ns at tt and 7.46 ns at ss_cold, timed from the fall of PARK_I (`signoff sim` of divider_start
at every corner, commit 9d4a604). The Q pair was released from a sample of the I master one LO
period after two more flip-flops (s5 and s6), so the Q lines joined about two LO periods after the
I pair started.

Fix: the Q sample takes the master node of the fourth flip-flop (s4), which holds the release from
half a period before PARK_I falls until LO_I rises again. The Q release flip-flop then releases the
Q pair on the first LO_Q fall, a quarter period after PARK_I, while the I master is still opaque and
parked. Setup and hold both come from the quarter-period lag of LO_Q (294 ps setup and 656 ps hold
at ss_cold). s5, s6 and their clock gate (52 devices) are gone. An EN low pulse now parks both pairs
at once through 4 um reset devices that beat the slave keepers, and rst clears the s4 master, so a
glitch either completes a clean release or returns to a clean park (two glitch runs of 0.92 ns in
divider_start).

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | s5, s6 and their clock gate removed, the Q release enabled from s4's master through its keeper inverter and a NOR with rst | tt 2.75 ns, ss_cold 5.16 ns, because the Q sample node reached half swing 760 ps after its LO_Q fall and the release slipped two periods | divider_start at tt and ss_cold, not committed |
| 2 | s4's master node straight into a three-high stack with EN, the Q release master pull-up at 3.36 um and s4's at 2.52 um | met at every corner (ss_cold 4.395 ns, from sleep 2.854 ns), but an EN low glitch at ss_cold left PARK_I between 0.1 and 0.6 V for about 4.5 ns | divider_start at every corner and glitch decks run by hand, not committed |
| 3 | reset PMOS devices on PARK_I and PARK_Q 4 um, rst clears s4's master | met at every corner, glitch runs clean | divider_start at every corner, commit 378d299 |

With attempt 3 a start from sleep takes 2.70 to 2.85 ns from the release, and the worst case is a
stuck state at ss_cold (4.395 ns). From EN the lines are in order after 6.7 to 7.7 ns, against 9.9
to 12.3 ns before. pa_wake at ss_cold gives 9.16 ns, pa_phase at ss_cold 0.449 degrees and pa_sleep
at ff_hot 0.12 uA (each a `signoff sim` on commit 76e25ce). Attempt 2's glitch hazard came from
reset and keeper devices that were unchanged from the starting design, which probably had it too,
but no glitch was run on that design.

## LO path still moves 0.65 ps/mV at ss_cold
The ripple row failed at ss_cold (-28.6 dBc) because the LO path moved with VDD_D. The reworked
lo_path bench applies the 21.696 MHz ripple itself and splits the path into three segments, each
timed from the crossing that caused it. Each attempt below is a `signoff sim` of lo_path on the
schematic.

| Attempt | Change | ss_cold, ps/mV (latch, tap and gate, driver) | Run |
|---|---|---|---|
| 1 | none, the first cut's path | 1.378 (0.347, 0.407, 0.625) | commit ee52f55 |
| 2 | LO supply for the latches: 20 ohm, 1.2 nF ahead of a 2000 um hvt header | 0.777 (0.091, 0.199, 0.584) | commit 494dac6 |
| 3 | attempt 2 with the driver's NAND2 as an inverter of the same size, a scratch deck | 0.719 (driver 0.524) | not committed |
| 4 | the slice's GN stage on VDD_PA, so the driver segment ends in a stage off VDD_D | 0.648 (0.111, 0.181, 0.455) | commit 74dbb09 |
| 5 | the slice behind its own input inverter on VDD_PA, the drivers resized for the lighter GPI load; the last segment split at GPI (not kept, see "Slice gate interface behind an input inverter") | 0.706 (0.111, 0.217, driver 0.259, slice 0.219) | commit 82ad860 |

The filter took the latch segment from 0.35 to 0.09 ps/mV, and the tap and transmission gate
halved once the line swing stopped following VDD_D. The driver (404 ps at ss_cold) now carries
three quarters of what is left, so removing one stage buys little, because its sizing sets most of
its delay. With the LO supply in, pa_ripple at ss_cold gave -34.12 dBc (commit 494dac6), which
meets the -32 dBc row, while the lo_path budget of 0.6 ps/mV is still missed. Attempt 4 took the
GN stage off VDD_D, which left the driver's inverter on VDDV as the last stage on the rippled
supply, and gave -34.87 dBc at ss_cold in pa_ripple (commit 74dbb09); the budget still misses by
0.05 ps/mV. The crossings missed
too at ss, -40 C with res and cap low (0.851 ps/mV, where the filter gives only 8 dB) and at sf,
-40 C (0.641 ps/mV). The next steps are the taps on the filtered node, with the AM-PM measured,
and then a supply-compensated stage, which needs a design review first.

Attempt 5 came with a slice that had its own gate interface, which was not kept. The driver, which now drives only the input
inverters, fell from 0.455 to 0.259 ps/mV, but the slice's input inverter sits on VDD_PA and
switches where GPI, which swings to VDD_D, crosses its own threshold, so the gate interface moves
0.219 ps/mV with VDD_D although none of it runs from VDD_D. lo_path now splits the last segment at
GPI, and lets a segment past the latches take up to an LO period (the slice takes 564 ps at
ss_cold), with a check that the segments have not slipped by an edge. On the landed slice the same split
reads 0.648 ps/mV in all, the driver's inverter 0.279 and the GN stage behind GPI 0.177 of it
(`signoff sim` of lo_path at ss_cold on commit d99bbd2), so the 0.455 ps/mV of attempt 4 was
shared between the inverter on VDD_D and the GN stage's switching point on the GPI swing.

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

Attempt 9 took that step (commit 4409b8a on the branch drivers2, reverted in 8993f66). Each driver
unit got two input inverters on VDDV, a level shifter on VPA (hvt PMOS pair, lvt NMOS inputs,
clamped by SLEEP), and a split into two gate nets, GPN and GPP, through two inverters of different
threshold, so the dead time comes from a delay. The slice's gate stages got fast edges both ways
(GN stage 3.2 um hvt up and 2.0 um down on VDD_D, gp stage 6.0 um hvt up and 2.0 um down on VPA).
Every drive_skew row was met at every corner:

| Corner | spread, ps | skew, ps | lead, ps | crowbar, % |
|---|---|---|---|---|
| tt | 1.57 | 14.29 | 9.72 | 0.62 |
| ss_cold | 3.87 | 15.95 | 8.60 | 0.038 |
| ss_hot | 2.24 | 19.92 | 13.78 | 0.41 |
| ff_hot | 1.42 | 15.41 | 2.43 | 1.86 |
| ff_split | 1.86 | 18.71 | 14.99 | 1.43 |

The static VDD_PA current at ff_split fell to 14 to 71 nA a cell, against 24 uA per 16-unit cell
before. But the new gate drive drew so much from VDD_PA that pa_full at ss_hot gave a drain
efficiency of 27.25 % against the 30 % limit (10.06 dBm, 37.2 mW from VDD_PA), and 30.04 % at tt.
pa_sleep at ff_split gave 2.17 uA, within the 5 uA row but over the architecture's 1 uA budget for
VDD_PA. The crossings missed too: at ff, 85 C, 1.62 V with res and cap high the 4-unit cell
overlapped by 0.4 ps, and with VDD_D at 1.98 V over VDD_PA at 1.62 V the 1-unit cell by 8.3 ps
(28.6 ps before). Smaller drivers to save VDD_PA power lost the skew (half size: 23.6 ps at tt
and 35.4 ps at ss_cold with 3.97 % crowbar at ff_hot; 0.7 of the size: 26.7 ps at ss_hot and a
27.1 ps overlap at ff_hot). Earlier steps of the same attempt, all drive_skew at tt: a NAND/NOR
dead-time pair gave 14.1 ps spread and 138 ps skew, the first threshold split 9.3 ps and 71.7 ps,
level-shifter inputs straight from the multiplexer node 68.5 ps spread at ss_cold, and a rising
dead time set by PMOS strengths ran from 4.5 ps at ff to 21 ps at ss_cold. The design went back to
attempt 8, whose figures stand above, because drain efficiency is a specification row and the
drive rows are project budgets.

Fast, overlap-free gate edges cost about 20 mW of VDD_PA at 433.92 MHz in this form, because
every unit carries its own gate stage. A gate stage per cell instead of per unit (the
architecture's "Simulation cost" names it for the drawn core) would cut that gate load and is the
next attempt, taken with the drawn core, where the gate wiring is known.

Attempt 10 moved the GN stage of every slice from VDD_D to VDD_PA (MPN's source and well), so the
NMOS switch gate and its wiring are charged from the switch supply (commit 208a709), and drew the
slice's GPI wiring at minimum width (commit f3ffebd). It came from the VDD_D power of the drawn core,
which it cut from 8.34 to 4.98 mW at tt on the core's extraction (core_full), and it helps both
split supplies, because GN and gp now come from stages on one supply. drive_skew on the schematic,
with GN timed at half of VDD_PA (commit 74dbb09 for ff_split and the crossings, commit 208a709 for
the corners where both supplies are equal):

| Corner | spread, ps | skew, ps | lead, ps | crowbar, % |
|---|---|---|---|---|
| tt | 3.70 | 10.35 | 8.81 | 0.53 |
| ss_cold | 8.54 | 14.88 | 9.79 | 0.012 |
| ss_hot | 6.27 | 16.16 | 11.92 | 0.29 |
| ff_hot | 3.22 | 16.53 | 11.82 | 1.86 |
| ff_split | 6.15 | 24.94 | 18.29 | 3.73 |

The skew at ff_split fell from 59.1 to 24.9 ps and the crowbar at ff_hot now meets 2 %, while the
crowbar at ff_split rose from 3.47 to 3.73 %. The crowbar row divides the overlap by the unit's
charge from VDD_PA, which now includes the GN charge, so part of the change at tt and ff_hot is
that larger denominator: the overlap charge of the 16-unit cell at ff_hot is unchanged (40.0 and
68.8 fC), and at ff_split the switch's own overlap rose from 3.9 to 38.3 fC. With VDD_D at 1.98 V
over VDD_PA at 1.62 V the gates no longer overlap (lead 8.1 ps, crowbar 0.24 %), and the spread
misses by 0.48 ps there. pa_full at tt gave 11.66 dBm, 59.23 % and 8.16 mW of VDD_D on the
schematic (9.90 mW before), and pa_sleep 0.123 uA at ff_hot and 0.081 uA at ff_split. At ff_split
the GN stage's hvt pull-up leaks 0.105 uA per unit while GPI is high, beside 0.314 uA in the gp
buffer.

Smaller gate-stage inputs were tried on top of attempt 10 on the schematic and not kept. The gp
buffer at two units with the GN pull-up at 0.8 um overlapped by 16.6 ps at ff_split; at 0.55 um
with the drivers retuned it saved 0.44 mW of VDD_D on the core but left a 29.5 ps make-side gap
at ss_cold. The buffer at three 0.6 um devices with a 0.6 um GN pull-up met the skew at ss_cold
(19.8 ps) and kept 4.2 ps of lead at ff_split, with no margin either way. Scaling both pull-ups down
stretches the make-side gap at ss_cold faster than it adds lead at ff_split.

## Groups-only code off at ss_hot
pa_function carries amplitude 30 at 22.5 degrees into a sector, which only the two binary groups
can make, and fails when that vector misses by 10 % of its own amplitude. At ss_hot it missed.

| Attempt | Change | Groups-only vector at ss_hot | Run |
|---|---|---|---|
| 1 | first cut | 19 % of its own amplitude, 10.6 degrees late | first landing's full run |
| 2 | drivers of every weight with one delay (spread 6.3 ps at ss_hot) | 17 %, 9.6 degrees late | `signoff sim` of pa_function at ss_hot, commit 6612969 |
| 3 | the switch NMOS narrowed from 2.4 to 1.1 um, so that it matches the hvt PMOS's resistance (a hand run of attempt 2's deck) | 19 %, 10.7 degrees late, the same pattern over the codes | hand run of the pa_function deck of commit 6612969 at ss_hot |

Attempt 2 showed that the weight skew was not the cause. The phase error follows amplitude at every
code: against the one fitted gain, the codes of amplitude 255 sit 2.3 degrees early, 160 sits 2.4
to 4.0 degrees late, 90 sits 5.6 degrees late and 30 sits 9.6 degrees late. The first cut shows the
same pattern at tt, at half the size (+1.1 to -5.4 degrees). The worst vector error at ss_hot is
4.4 % of full scale, inside the 8 % row, so only the groups-only check fails. At ss_cold the same code
misses by 19 % in the CI run of commit 9d4a604, while tt (2.61 %), ff_hot and ff_split pass. Attempt 3 tested the
first suspect, the switch's on-resistance (an on cell alternates between its PMOS and NMOS while an
off cell holds its bottom plate through the NMOS, so the array's source resistance would move with
code), and ruled it out: matching the two resistances left the pattern as it was. The phase tracks
the number of units on, also on a single line (235 units +2.3 degrees, 148 units -2.4, 83 units
-5.6), and doubles from tt to ss_hot as the edges slow. The next suspect is the switching instant
itself. Through the dead time and the transition the bottom plates are pushed by the output
current, which grows with amplitude, so the effective edge moves with code by a share of a
transition of some tens of ps, a few degrees at 433.92 MHz. Faster, shorter switch edges, or a
phase offset by amplitude in the decoder, are the next attempts.

Attempt 4 measured the mechanism first, on a scratch copy of pa_full at ss_hot with 236, 92 and 15
units on line 0. The gate edges do not move with code (within 2 ps), but the bottom plate does: it
crosses mid-swing 36 ps after GN with 236 units on and 103 ps after with 15 units on (falling
edge), and 59 against 157 ps after gp on the rising edge, a phase change of 12.3 degrees. The
turning-on device charges its unit into a top plate that the off units hold still, so a unit's
edge slows as fewer units switch with it. Make devices three, six and twelve times stronger cut
the change to 7.6, 4.2 and 0.2 degrees, but those gates overlapped. The design of attempt 9 under
"Driver weights and switch gates", with fast make edges and a dead time from a delay, brought the
groups-only code at ss_hot from 17 % to 12.7 % of its own amplitude (7.0 degrees late), with the
worst vector error at 3.23 % of full scale (`signoff sim` of pa_function at ss_hot on commit
4409b8a). Its phase against one gain was +1.7, +1.2 and -0.1 degrees at amplitude 255, -1.2 to
-2.8 at 160, -3.9 at 90 and -7.0 at 30. That design cost the drain efficiency row and was
reverted, so the best figure of the present design stays 17 % at ss_hot and 19 % at ss_cold. What
is left after fast edges is the switch's on-resistance into a still top plate, which only a lower
make-side resistance or a phase offset by amplitude in the decoder (a change of the mapping, which
needs a design review) can remove.

Attempt 5 took the AM-PM out in the decoder. The AM-PM line bench measured each line's phase
against its own count and the turn per unit left off at every corner ("A line's phase follows its
own unit count"), and the decoder turns each line by its own count's phase and both by one rotation
for a + b, from one table at the midpoint of the corners. pa_function now holds every code to 10 %
of its own amplitude, and its groups-only code is amplitude 20 at phase 20 (a = 6, b = 14 after the
correction), because amplitude 30 now puts a sixteen of b on a unary cell. `signoff sim` of
pa_function at each corner on commit 24d0cad (schematic):

| Corner | worst vector error, % of full scale | groups-only code, % of its own amplitude | worst other code, % of its own amplitude |
|---|---|---|---|
| tt | 1.05 | 5.46 | 2.48 |
| ss_cold | 2.23 | 7.21 | 4.24 |
| ss_hot | 1.80 | 4.88 | 2.59 |
| ff_hot | 1.25 | 7.69 | 3.53 |
| ff_split | 1.44 | 7.85 | 3.57 |

The function row is met at every corner, against 17 % and 19 % of its own amplitude for the
groups-only code at ss_hot and ss_cold before. The fast corners now carry the largest own error,
because the one table sits between their gentle curve and the slow corners' steep one.

## Planted driver fault could not be counted
The first planted circuit fault drops the 4-unit driver's GPI pad, which raised the driver spread at
tt from 3.71 to 29.1 ps on a patched copy. In the measured CI run of commit 9d4a604 signoff refused
it, because drive_spread_ps already fails at ss_cold, ss_hot and ff_split without the fault, so the
fault can catch nothing that signoff counts. It stays in, listed in signoff/pending, and a second
fault now plants a slip on a row that passes: the switch PMOS drawn at standard threshold, which
raised sleep current at ff_hot from 0.13 to 43.8 uA on a patched copy.

Once the starts from sleep met divider_start at every corner, a divider slip became a fault that
that row counts: the Q master's instance line copied from the I master with its tie-break lines
left unchanged (7, 3, 6, 2 instead of 0, 4, 7, 3). On a patched copy at tt the divider never
reached the right order from the first stuck state, because line 0 stopped toggling, so
divider_start gave no figure (`signoff sim` of divider_start at tt).
In the clean-clone CI run of commit b2ac8c9 the fault check did not count it: a run that gives no
value is an error to signoff, not a failed row, so a slip that stops the divider outright is no
catch. It stays in, listed in signoff/pending, until a divider slip that slows the start past
5 ns without stopping it is found.

Two faults that signoff counts were then found. The PMOS gate buffer's pull-down given the
pull-up's multiplier (three units instead of one) turns the PMOS switch on before the NMOS switch
is off: drive_lead_ps read -35.9 ps at tt and -43.7 ps at ss_cold on a patched copy (`signoff sim`
of drive_skew, commit 029b604), once the post reported an overlap as a negative lead instead of
refusing the run. The divider latch's tie-break stacks drawn at the minimum width of 0.42 um slow
the worst start from a stuck latch from 4.39 to 5.53 ns at ss_cold without stopping the divider
(`signoff sim` of divider_start on a patched copy of commit 8f376fc).

## Drawn core's runs timed out at low priority
To shorten CI, the drawn core's configuration ran at nice 19 beside the whole-circuit check, so that
its runs would take only the cores that the whole-circuit runs left idle. In the clean-clone CI run
of commit 9dfabf7 its DRC, extraction and LVS took 31 minutes instead of a few, and all five
core_full runs stopped at their 15-minute time-out, because signoff counts wall time and the starved
runs got almost no processor, so core_pout_dbm gave no value and the configuration failed. The two
configurations run side by side at one priority again.
At one priority, in the clean-clone CI run of commit 312464a, the five core_full runs again passed
their 15 minutes, because they ran beside the whole-circuit check's longest runs (13.3 minutes each
in the run of 4244f54), so the bench may now take 30 minutes. That run was stopped once the core's
configuration had failed.

## Crowbar figure left out the GN stage
The GN stage has sat on VDD_PA since attempt 10 of "Driver weights and switch gates", but the
crowbar figure still counted only the switch and the gp buffer, so the GN stage's charge was in the
denominator and its own overlap was not in the numerator. drive_skew now saves the GN stage's device
currents and takes the crowbar through every stage on VDD_PA that its post is told of, with a test in
which a known GN-stage overlap must appear. It also gained a 4-unit cell switching into a top plate
that 266 off units hold, with the output network behind it, as in the groups-only code; its bottom
plate edge is printed against the 16-unit cell's into its resistor (held_lag_ps).

With the slice of attempt 10, `signoff sim` of drive_skew at each corner on commit c6ba4af (schematic):

| Corner | crowbar before, % | crowbar with the GN stage, % | worst case | held lag, ps |
|---|---|---|---|---|
| tt | 0.53 | 0.65 | 16 units | 62.6 |
| ss_cold | 0.012 | 0.015 | 1 unit | 112.9 |
| ss_hot | 0.29 | 0.35 | 8 units | 96.0 |
| ff_hot | 1.86 (met) | 2.56 (unmet) | 16 units | 66.3 |
| ff_split | 3.73 | 5.48 | 16 units | 64.5 |

So ff_hot, reported as met, misses 2 %, and the ff_split figure was under-read by a third. The held
case lags by 63 to 113 ps, which is the AM-PM of "Groups-only code off at ss_hot" seen on the bottom
plate: the few switching units charge into a top plate that the rest hold still.

## Slice gate interface behind an input inverter
The slice now takes GPI into a small input inverter on VPA (0.8 um hvt pull-up, 0.42 um pull-down),
then a restoring inverter, and only then the GN stage and the gp buffer, so the two gate stages see a
full-swing edge on one supply and their make devices can be strong. GPI carries 1.22 um of gate per
unit instead of 4.04 um. GPI low still holds GN high and gp at VPA, because the two inverters keep the
polarity.

The first form fed both gate stages from one restoring node and set the dead time by threshold skew
(lvt pull-down in the GN stage, standard pull-up in the gp buffer). It met the lead, but the gate
stages conducted through while that node crossed both thresholds, and with every stage counted the
crowbar reached 3.9 to 5.6 % at ff_split. Each inverter in front of a gate stage therefore has a split
output: its PMOS drives one node and its NMOS another, joined by a minimum pass pair (nfet gate on VPA,
pfet gate on VSS). The PMOS gates of the next stage hang on the PMOS side and the NMOS gates on the
NMOS side, so on every edge the turning-off device of each stage moves before the turning-on one.
The lvt break device of the GN stage and the standard break device of the gp buffer still set which
switch gate moves first.

Each attempt is a scratch deck, a copy of a drive_skew run folder with the slice and drivers
replaced, unless a commit is named. "All stages" is the crowbar through the switch and every gate
stage, computed from the same waves as the post now does.

| Attempt | Change | Result |
|---|---|---|
| 1 | one restoring node, GN stage 3 um hvt up and 1 um lvt down, gp buffer 3 um up and 1.5 um down | lead -2.6 ps at tt, gates overlap |
| 2 | gp buffer pull-up 6 um, GN pull-down 2 um lvt, restoring 2/1 um | lead 13.7 to 21.1 ps, make-side gap 32.7 ps at ss_cold, all stages 5.6 % at ff_split |
| 3 | input pull-up 0.42 um, restoring 3/1.5 um, gp buffer 5/1.5 um | gap 14.8 ps, all stages 3.9 % at ff_split (gp buffer 10.9 fC a unit, GN stage 5.2 fC) |
| 4 | restoring 4/2 um | all stages 4.1 % at ff_split, the restoring inverter's own crowbar rose to 8.2 fC |
| 5 | split output on the restoring inverter (1 um pass pair) | all stages 2.2 % at ff_split, gap 20.1 ps |
| 6 | pass pair at 0.42 um, gp buffer pull-down 2 um | all stages 1.9 % at ff_split, gap 26.1 ps at ss_cold |
| 7 | GN pull-up 4 um hvt, gp buffer pull-down 3 um | gap 8.6 ps at ss_cold, all stages 2.0 % at ff_split |
| 8 | split output on the input inverter as well | all stages 1.7 % at ff_split |
| 9 | pass pairs at L = 0.3 um, input pull-up 0.6 um at L = 0.25 um | all stages 1.2 % at ff_split, but at ss_cold a gate answered only after half a carrier period |
| 10 | input pull-up 0.8 um, restoring pass pair at L = 0.22 um (commit ebef8e7) | met at tt, ss_hot, ff_hot and ff_split, spread 6.75 ps at ss_cold |
| 11 | 1- and 2-unit driver pads 8.1 and 5.75 um (commit ef50b08) | every drive row met at every corner |

The drivers lost most of their load, so each weight was resized in whole units of 2.4/1.5 um (1, 1,
1, 2 and 3 units for 1 to 16 units), with dummy units that load the multiplexer node like 3 units and
GPI pads in the input inverter's flavours. drive_skew on the schematic with the crowbar counted
through every stage on VDD_PA (`signoff sim` of drive_skew at each corner on commit 17825d5):

| Corner | spread, ps | gap, ps | lead, ps | crowbar, % | held lag, ps |
|---|---|---|---|---|---|
| tt | 3.55 | 9.27 | 2.68 | 0.33 | 55.7 |
| ss_cold | 4.39 | 13.71 | 8.48 | 0.004 | 107.8 |
| ss_hot | 4.46 | 10.50 | 1.59 | 0.17 | 85.3 |
| ff_hot | 4.41 | 14.55 | 9.92 | 1.40 | 60.4 |
| ff_split | 2.80 | 14.58 | 10.21 | 1.69 | 60.0 |

Every drive row is met at every corner, against 2.56 % (ff_hot) and 5.48 % (ff_split) of crowbar
with the slice of attempt 10 ("Crowbar figure left out the GN stage"). The least lead, 1.59 ps at
ss_hot, belongs to the multiplexer node's falling edge, where the GN stage's lvt pull-down must beat
the gp buffer's standard pull-down, and to the held case. The multiplexer node to GN now takes 450 ps at tt and 777 ps at ss_cold, against 183
and 372 ps, because the gate interface adds three stages on VDD_PA.

The AM-PM did not fall far enough. On a scratch copy of pa_full at ss_hot with 236, 92, 30 and 15
units on line 0 alone, the phase moved by -5.44, -8.21 and -9.14 degrees from the 236-unit phase
(slice of commit ebef8e7), against 12.3 degrees with the weak make edges and the 6-degree budget. An
earlier form with make devices of 3 and 2 um reached -6.06 degrees at 92 units. What is left is
mostly the switch's own resistance into a top plate that the off units hold: the hvt PMOS switch
(about 1 kohm at ss_hot) into a 40 fF unit is a 40 ps time constant, and the share of it that a unit
sees falls from 94 % at 15 units to 13 % at 236.

The stronger gate drive is paid from VDD_PA. pa_full at ss_hot gave 10.42 dBm and 36.66 % drain
efficiency (30.06 mW from VDD_PA, commit ebef8e7), and at tt 11.68 dBm, 38.24 % and 6.48 mW of
VDD_D (commit 88f5275), against 58.96 % and 8.16 mW before. At ff_split the input inverter's hvt
pull-up conducts 0.104 uA a unit while GPI is high (VDD_D 1.62 V, VDD_PA 1.98 V), 28 uA over 270
units (drive_skew at ff_split, commit 88f5275).

This slice was not kept. Its drawn form (10 x 11 um, 14 transistors and the MIM unit a slice,
dummies with only the switch and the MIM unit) passed DRC on both decks, LVS and the layout fault,
but the gate interface's own wiring adds 1.9 to 3.5 fF to each of its six gate nets and 6.2 fF to
the bottom plate, all charged from VDD_PA. core_full on that extraction gave 10.06 dBm and 28.35 %
drain efficiency at ss_hot and 11.44 dBm and 29.97 % at tt, under the specification's 30 % on
extracted transistors, and each run took about 30 minutes, twice the time of the core with the
weak-edge slice, so four corners hit core_full's time-out (`signoff run` of the octant_core
configuration on that branch, with the machine loaded by other runs). pa_function on the schematic
also used 1.7 times the processor time at tt. The design went back to the slice of attempt 10 of
"Driver weights and switch gates" (commit 24d0cad), the decoder's table was set from that slice's
record, and the drive rows and the raw AM-PM budget stay open. A gate interface for strong make
edges must cost far less charge than this one: smaller make devices with the dead time kept by the
split outputs alone, or one gp buffer per cell, are the next attempts, weighed on the extracted
slice from the start.

## A line's phase follows its own unit count
The AM-PM line bench (amp_pm) puts 1, 4, 15, 30, 92 and 236 units on line 0 alone, and each count
below 236 again beside line 7 carrying the same count, and prints each phase against the 236-unit
line alone. The pairs separate a line's own part from the turn that follows the units left off.
On the slice with weak make edges (attempt 10 of "Driver weights and switch gates"), `signoff sim`
of amp_pm at each corner on commit 4d4fbe4 (schematic), degrees:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_split |
|---|---|---|---|---|---|
| 92 units alone | -4.13 | -8.36 | -7.21 | -3.69 | -3.76 |
| 30 units alone | -5.90 | -12.18 | -10.56 | -5.22 | -5.23 |
| 15 units alone (the row, at most 6) | -6.40 | -13.43 | -11.78 | -5.55 | -5.42 |
| 4 units alone | -6.69 | -13.77 | -12.27 | -5.85 | -5.57 |
| 1 unit alone | -6.67 | -14.57 | -12.60 | -5.62 | -5.03 |
| turn per unit left off | -0.0083 | -0.0241 | -0.0179 | -0.0092 | -0.0094 |
| own part at 15 units | -4.57 | -8.11 | -7.83 | -3.52 | -3.34 |

The row misses at tt, ss_cold and ss_hot, and the raw curve's spread from ss_cold to ff_hot is
7.9 degrees at 15 units against its 5-degree budget. The part that follows the units left off is
larger than planned: 4.0 degrees from 15 to 236 units at ss_hot against about 1.4.

With the slice behind the input inverter and the restoring inverter ("Slice gate interface behind
an input inverter"), `make amp-pm` on commit 17825d5 (results/amp_pm.csv, schematic), degrees:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_split |
|---|---|---|---|---|---|
| 92 units alone | -3.27 | -6.82 | -5.44 | -3.11 | -3.11 |
| 30 units alone | -4.82 | -10.04 | -8.21 | -4.57 | -4.49 |
| 15 units alone | -5.27 | -11.03 | -9.13 | -4.97 | -4.81 |
| 4 units alone | -5.36 | -11.65 | -9.47 | -4.92 | -4.89 |
| 1 unit alone | -5.67 | -11.20 | -9.59 | -5.49 | -4.99 |
| turn per unit left off | -0.0072 | -0.0185 | -0.0118 | -0.0093 | -0.0096 |
| own part at 15 units | -3.68 | -6.96 | -6.53 | -2.92 | -2.69 |

Attempts at the raw curve's budget (6 degrees from 15 to 236 units at ss_hot):

| Attempt | Change | ss_hot, deg | Run |
|---|---|---|---|
| 1 | slice with weak make edges (GN pull-up 0.8 um hvt, gp pull-down 0.42 um) | 11.78 | amp_pm, commit 4d4fbe4 |
| 2 | gate stages behind two inverters, make devices 3 and 2 um | 6.06 at 92 units, 15 units not run | scratch copy of pa_full, slice attempt 6 above |
| 3 | make devices 4 and 3 um (not kept) | 9.13 | amp_pm, commit 17825d5 |

The budget stays missed, and so does the spread from ss_cold to ff_hot (6.1 degrees at 15 units
against 5). What is left is set by the switch itself. At ss_hot the hvt PMOS switch is about
1.0 kohm and the NMOS 0.46 kohm into a 40 fF unit, and a unit sees the share 1 - n/270 of that time
constant, so from 15 to 236 units the rising edge gains 33 ps and the falling edge 15 ps, 3.7
degrees of the 6.5-degree own part. The other 2.6 degrees at 15 units follow the units left off, a
compensated divider whose NMOS and PMOS time constants differ by about 22 ps. Halving the switch's
resistance would double its gate load, which already dominated VDD_PA power in attempt 3 (drain
efficiency 36.7 % at ss_hot), so the remaining AM-PM is left to the decoder's table.

That slice was not kept ("Slice gate interface behind an input inverter"), so the decoder's table
(tools/amp_pm_table.py) is set from the record of the slice with weak make edges, results/amp_pm.csv
(the runs of commit 4d4fbe4 above). It takes the midpoint of the corners at each count and leaves at
most 3.1 degrees of a line's own part and 1.75 degrees of the turn per unit left off, at ss_cold and
at the fast corners. At offset 7 a small count on line b needs more turn than the 5.6 degrees left
in the sector, so a reaches 0 and the modelled sum stays up to 2.9 units off (signoff/pending,
amp_pm_table_reach).

## Bench time-outs on a slower machine
The clean-clone `.ci/run` of commit d99bbd2 ran on a machine that took about twice as long for the
same runs as the one that measured 52 minutes for commit 5951dca: pa_phase took 24 to 29 minutes a
corner against 14.1, core_full 25 to 27 minutes against 15 to 17, and pa_function passed 40 minutes
of wall time with 27 minutes of processor time, against a 60-minute time-out. signoff counts wall
time, so the time-outs of pa_function, pa_phase, amp_pm and core_full were raised to 120, 60, 90 and
60 minutes (commit e0d10a9). They bound a hung run and judge nothing of the design.
The AM-PM line bench then left the CI configuration for sweeps/echelon_octant_amp_pm.toml, which
`make amp-pm` runs, because the clean-clone run of d99bbd2 was heading for about 110 minutes
against the 120 at which a run does not land, and the bench's one run of about 35 minutes started
near the end of signoff's queue.
