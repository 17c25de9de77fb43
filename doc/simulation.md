# Simulation notes

Every deck runs on ngspice's default settings (Sparse 1.3, trtol 7, a maximum step equal to the
deck's tstep of 20 ps, or 5 ps in drive_skew) on one thread. Faster settings were tried bench by
bench against these defaults, and a setting is adopted only where every figure of that bench at
every corner stays within these distances of the default's, with no crash: output power 0.02 dB,
drain efficiency 0.5 point, VDD_D power 1 %, phase 0.01 degree, sideband 0.2 dB, wake 0.2 ns,
sleep current 2 %, vector error 0.1 point. None passed, so none is adopted. The time saved in CI
comes from windows trimmed to what each measurement needs.

## Solver settings and windows

The comparisons below were run on the first cut's circuit (the tree of commit 880ad37, whose
netlists differ from the first landing only by the name of the latches' supply port), except where
a row names a later commit. "Hand run" means the run.sp that `signoff sim` wrote for that bench and
corner, edited only as the row says and run as `ngspice -b run.sp`.

| Bench, corner | Setting | Against the default | Verdict |
|---|---|---|---|
| pa_phase, tt, mismatch sample 3 (hand runs) | `.options klu trtol=20`, 50 ps maximum step | worst error 0.1749 against 0.1752 deg, but line 2 moved from 89.889 to 90.023 deg and line 6 by 0.100 deg | not adopted |
| pa_phase, tt, mismatch sample 3 (hand runs) | trtol 20 and a 50 ps maximum step, without KLU | the same figures as with KLU | not adopted |
| pa_function, tt (hand runs) | 50 ps maximum step | worst 2.2877 against 2.2996 %, every symbol within 0.015 point, 5 % fewer time points and 13 % less CPU time | not adopted: compared at tt only, and the gain is small |
| pa_function, tt (hand runs) | `set xtrtol=7` (ngspice otherwise holds trtol at 1 with d_cosim in the deck) | worst 2.3246 %, symbol 6 moved by 0.082 point, 25 % fewer time points | not adopted: compared at tt only |
| pa_function, tt (hand runs) | `set xtrtol=7` and a 50 ps maximum step | the groups-only symbol read 10 % off its own amplitude, so the bench gave no figure | not adopted |

The earlier whole run with KLU, trtol 20 and a 50 ps step on every deck (Tool notes for
echelon-octant, "Simulation speed") already moved drain efficiency by 0.67 point, the sideband at
ff_hot by 2.2 dB, wake at ss_hot by 0.57 ns and sleep current by a third, and crashed pa_function
at ff_split.

Windows:

| Bench | Window before | Window now | Evidence |
|---|---|---|---|
| pa_ripple | two ripple periods from 25 ns, 117.2 ns record | one ripple period from 40 ns, 86.2 ns record | On the first cut, one period from 20 ns gave the sideband of two periods from 25 ns within 0.006 dB at all five corners (`signoff sim` of pa_ripple at each corner of commit 8fcb2f0, with the sidebands taken from the same waveforms; the two-period figures equal the first landing's to 0.01 dB). With the LO supply in, its 24 ns settling after the latches start moved early windows by up to 0.6 dB, so the filter capacitor now starts at its transmit level (below). At ss_cold (commit 0901da0, hand run extended to 170 ns) one period from 40 ns read -33.54 dBc against -33.51, -33.59, -33.52 and -33.56 dBc from 60, 80, 100 and 120 ns. |
| pa_full | 8 carrier periods from 25 ns, 43.6 ns record | 8 periods from 40 ns, 58.5 ns record | The window moved later, not shorter. At tt (commit 0901da0, hand run extended to 150 ns) VDD_D power from 25 ns read 8.96 mW against 9.47 mW at 120 ns without the initial condition, 9.36 mW with it, and 9.41 mW from 40 ns with it (0.6 % low). Output power and drain efficiency moved by under 0.001 dB and 0.003 point. |
| pa_phase | eight lines, 10 ns settling and two periods each, 133 ns | unchanged | A schedule that returned to each line from its neighbour with 4 ns of settling (88 ns record) read 0.371 deg at tt against 0.034 deg, because each change of line excites the output network differently (hand run, first cut). The network's envelope time constant, about 1.4 ns, needs the 10 ns. |
| pa_function | eight symbols at 27.12 MHz, 297 ns | unchanged | Eight sectors at the symbol rate leave nothing to trim. |
| core_full (octant_core alone) | 8 carrier periods from 15 ns, 34 ns record | 4 periods from 10 ns, 19.5 ns record | The core has no LO supply to settle. From the waveforms of the first run on the extracted core (`signoff run` of signoff/octant_core.toml on commit e81a66d, all five corners), 4 periods from 10 ns gave the figures of 8 periods from 15 ns within 0.0001 dB, 0.0014 point of drain efficiency and 0.001 % of VDD_D power. That run took 12.4 minutes. |

The steady-state benches (pa_full, pa_phase, pa_ripple, pa_function, pa_backoff) start the LO
supply's capacitor at 0.99 VDD_D by `.ic`, the level that the latches' current holds it at in
transmit (about 18 mV under VDD_D at tt), as after a long transmission. pa_wake, pa_sleep and
divider_start start it from sleep, as on silicon.

## Decoder cosimulation

pa_function runs the decoder RTL in Icarus through d_cosim (ivlng), and Icarus's vvp runs on a
thread of its own inside ngspice. A whole `signoff run` of the landed tree lost the function_tt row
once in 17 starts of the deck: ngspice died with signal 11 and its log ended after "Using SPARSE
1.3 as Direct Linear Solver". The crash of the same bench at ff_split with KLU (Tool notes for
echelon-octant, "Simulation speed") also came before the first step.

The cause is in ngspice's parser of A-device cards, not in ivlng. ngspice 45 keeps every token
that it reads from a card in a static table of 512 entries with no bound check, and it reads each
token of a card twice. The decoder card with all 391 outputs took the count to 803 or more, so
about 290 token pointers were written past the table, over the roots of ngspice's command-completion
trees among other static data. The count depends only on the card. Whether an overwritten value
is used before the first step depends on the rest of the run, and one that is used ends it. We saw
this under gdb:

- In the landed deck, and in a small deck with only the decoder card, the counter passed 512, and
  the root of the tree that takes plot names held a pointer to the string "decoder_sel1_6".
- A deck whose d_cosim model named a Verilator model built by vlnggen, with no sim_args, crashed
  on every one of more than ten starts with the same log ending, before it loaded the model. The
  backtrace ends in the completion-tree lookup for the plot name "tran1", called from the output
  setup of the transient, with the first eight bytes of the node name ("decoder_") read as a
  pointer. Moving the decoder to Verilator would not have removed the fault. In the landed deck
  that lookup did not reach the overwritten root on the starts we traced.
- valgrind's memcheck found no invalid access in the landed deck, because the overrun stays inside
  ngspice's own static data. helgrind found no data race between ngspice and the vvp thread in the
  small deck.

We did not find what decides whether the landed deck crashes on a given start. Its copies cut to
3 ns ran 72 times with no crash (52 one or two at a time beside a whole run, and 20 with both of
ngspice's threads held on one core), and the small deck ran 1,756 times.

The card now carries sel and off only (207 outputs, 216 tokens, at most 435 table entries). Each
sel_n comes from its sel bit through an inverting bridge with the same 50 ps edges and the same
2 kohm, as the decoder registers sel_n from ~sel_next on the same clock edge. The cosimulation
wrapper stops the simulation with $fatal if the decoder's sel_n is not ~sel at a falling clock
edge out of reset, and tools/make_cosim.py refuses a decoder card of more than 250 tokens. The decoder's own
bench still checks sel_n against the mapping for every code.

Starts after the change, each a copy of the run.sp that `signoff sim` wrote for pa_function at tt
on commit c991af1, with the transient cut to 10.5 ns and run as `stdbuf -oL ngspice -b run.sp`:

| Deck | Starts | At once | Crashes | Runs that reached 10.5 ns |
|---|---|---|---|---|
| pa_function at tt, 207-output card | 43 | 2, beside the whole run below and other work (load 3 to 11 on 8 cores) | 0 | 43 (41 timed at 73 to 116 s a start) |

The small deck with the 207-output card and a Verilator model with no sim_args, the pairing that
crashed on every start with 391 outputs, ran to its end on 5 starts of 5.

A whole run gives the vector errors of the landed deck within 0.02 point of each symbol. Both are
`signoff sim signoff/echelon_octant.toml pa_function --corner tt --samples 0`, before on an
unmodified copy of commit 78f13e8 and after on commit c991af1:

| Symbol | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Worst |
|---|---|---|---|---|---|---|---|---|---|
| 391-output card, % | 2.4075 | 1.4375 | 1.0714 | 2.0928 | 2.5987 | 1.9114 | 1.4919 | 1.7438 | 2.5987 |
| 207-output card, % | 2.3912 | 1.4353 | 1.0703 | 2.0957 | 2.5948 | 1.9090 | 1.4908 | 1.7410 | 2.5948 |

## Crossed corners

Each block's shortest bench, and pa_full for the whole amplifier, was run once outside CI at the
crossings that the specification's ranges allow, by `make crossings` on commit a1b24ec (the design
with the shorter Q release). It runs `signoff sim` on crossings/echelon_octant_crossings.toml and
writes results/crossings.csv, which holds every row that gave a figure at every crossing. The
drive_skew figures below come from the post logs of the same run, because its rows gave no figure
at the crossing with VDD_D above VDD_PA, so signoff wrote none of them to the record. The slice's GN
stage then moved from VDD_D to VDD_PA (commit 208a709), and drive_skew was run again at every
crossing (commit 8d545c8) and lo_path at the three cold crossings with slow or fast NMOS (commit
74dbb09); those columns come from these runs, the rest from make crossings on a1b24ec.

| Crossing | divider_start: stuck / from release / from EN, ns | lo_path, ps/mV | latch, ps | drive_skew spread, ps | gap / lead, ps | crowbar, % | pa_full: dBm, DE % |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V both, res and cap low | 4.39 / 2.85 / 7.73 | 0.746 (misses 0.6) | 338 | 8.55 (misses 5) | 14.7 / 9.8 | 0.016 | 10.55, 62.1 |
| ff, 85 C, 1.62 V both, res and cap high | 2.55 / 2.74 / 7.62 | 0.270 | 226 | 2.80 | 15.4 / 11.1 | 0.66 | 10.03, 59.9 |
| sf, -40 C, 1.62 V both, res and cap high | 3.25 / 2.87 / 7.73 | 0.495 | 349 | 16.31 (misses 5) | 17.8 / 7.6 | 0.045 | 10.45, 65.4 |
| fs, -40 C, 1.62 V both, res and cap high | 3.16 / 2.77 / 7.65 | 0.479 | 254 | 4.66 | 8.8 / 7.6 | 0.061 | 10.58, 65.4 |
| sf, 85 C, 1.98 V both, res and cap low | 2.54 / 2.74 / 7.61 | 0.170 | 209 | 4.05 | 13.7 / 11.1 | 1.29 | 12.40, 61.4 |
| fs, 85 C, 1.98 V both, res and cap low | 2.51 / 2.69 / 7.57 | 0.166 | 175 | 2.80 | 17.4 / 9.3 | 1.38 | 12.45, 61.4 |
| tt, 27 C, VDD_D 1.98 V, VDD_PA 1.62 V | 2.52 / 2.73 / 7.59 | 0.167 | 195 | 5.48 (misses 5) | 9.7 / 8.1 | 0.24 | 10.68, 61.1 |

Nothing stopped working at a crossing. The divider reached the right order from every stuck state,
every EN offset and the EN glitch within 4.4 ns, and output power and drain efficiency hold with at
least 1.0 dB and 29 points of margin. With the GN stage on VDD_PA the misses are the LO path's
sensitivity at ss, -40 C with res and cap low (0.746 ps/mV), the driver spread at the same crossing
and at sf, -40 C (8.55 and 16.31 ps), and the driver spread with VDD_D above VDD_PA (5.48 ps). They
stand in signoff/pending (crossing_lo_path, crossing_drive_skew, crossing_dd_above_pa). With the GN
stage on VDD_D, sf, -40 C also missed the LO path budget (0.623 ps/mV) and the gates overlapped by
31.6 ps with VDD_D above VDD_PA. The first run of the crossings, on commit e2bc19c, gave the same
figures as a1b24ec except for the starts from sleep, which took 5.00 to 7.46 ns from the release
before the Q release was shortened.

drive_skew was run once more at every crossing on the landed slice once its crowbar was counted
through the GN stage too and the held-plate case was added (`signoff sim` of drive_skew on
crossings/echelon_octant_crossings.toml, commit 24d0cad). The crowbar meets 2 % at every crossing
(1.71 % worst, fs, 85 C), the gap is at most 17.8 ps and the lead at least 7.2 ps, and the spread
misses at ss, -40 C with res and cap low (8.49 ps), sf, -40 C (16.26 ps) and with VDD_D above
VDD_PA (5.46 ps). The 4 units against a held top plate lag the 16-unit cell by 47 to 120 ps.

A slice with its own input inverter and restoring inverter on VDD_PA was tried and not kept for its
drain efficiency (Design failures, "Slice gate interface behind an input inverter"). drive_skew was
run on it at every crossing (`signoff sim` of drive_skew on crossings/echelon_octant_crossings.toml,
commit 82ad860, crowbar counted through every stage on VDD_PA):

| Crossing | spread, ps | gap, ps | lead, ps | crowbar, % |
|---|---|---|---|---|
| ss, -40 C, 1.62 V both, res and cap low | 4.39 | 13.8 | 8.5 | 0.006 |
| ff, 85 C, 1.62 V both, res and cap high | 3.70 | 28.6 (misses 20) | 22.6 | 0.44 |
| sf, -40 C, 1.62 V both, res and cap high | 14.43 (misses 5) | 47.5 (misses 20) | 7.2 | 0.023 |
| fs, -40 C, 1.62 V both, res and cap high | 2.48 | 10.7 | 1.7 | 0.035 |
| sf, 85 C, 1.98 V both, res and cap low | 4.15 | 3.8 | 2.5 | 1.14 |
| fs, 85 C, 1.98 V both, res and cap low | 4.60 | 0.9 | 0.7 | 1.06 |
| tt, 27 C, VDD_D 1.98 V, VDD_PA 1.62 V | 5.94 (misses 5) | 19.5 | 6.5 | 0.10 |

The gates never overlap and the crowbar stays under 2 % at every crossing. The gate stages'
thresholds are set by device flavour, so the skewed process corners pull them apart (sf) or
together (fs): the make-side gap reaches 47.5 ps at sf, -40 C, and the lead falls to 0.7 ps at fs,
85 C. The spread misses at sf, -40 C and with VDD_D above VDD_PA. The landed slice's crossings are
the ones in the table above.

Before the merge each block was run alone on its own branch at the same crossings. Those runs gave
the same misses, except that the driver spread at sf, -40 C was not run there.
