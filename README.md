# echelon-octant

echelon-octant is the transmit stage of a sensor-node radio: a 433.92 MHz multiphase
switched-capacitor digital power amplifier (SCPA) on SKY130, for at least 9 dBm into 50 ohm, asleep
between packets. A pair of divide-by-two stages turns a quadrature LO at 867.84 MHz into eight phases
45 degrees apart. Each of 23 array cells picks one of them through its own transmission-gate
multiplexer, so every output vector is the sum of two adjacent phases and the diagonal points run
in polar mode as the axis points do. The array drives a series inductor and L-match, kept as a
lumped model with a Q of 20.

```
 LO_I LO_IB LO_Q LO_QB (867.84 MHz)
        |
   I pair, Q pair (master-slave, on VDDLO) --> PH[7:0], 24 taps on every line
        ^ park, ordered release                    |
        |                                          v  every cell: 8 taps -> mux8 -> inverter (GPI) --> N slices
   EN --- enable: header, clamps, release ---------^                                  GN stage (VDD_D), gp buffer (VDD_PA),
   VDD_D -- 20 ohm -- 1.2 nF -- hvt header -- VDDLO    SEL, SEL_N, OFF from octant_decoder     switch + MIM unit
                                                                                       -> RF_TOP -> L (Q 20) -> L-match -> 50 ohm
```

## Blocks

| Block | Source | Function |
|---|---|---|
| octant_latch | xschem | static differential latch, park to Q low, tie-break from the other pair's lines while it holds |
| octant_divider | spice | I pair on LO_I, Q pair on LO_Q, masters parked, one tap per line |
| octant_lo_supply | xschem | the latches' supply: 20 ohm poly, 1.2 nF of stacked MIM ahead of a 2000 um hvt header |
| octant_mux8 | xschem | eight taps, eight transmission gates (gate k passes the tap of line k), off pull-up |
| octant_drv_wN | xschem | inverter on the multiplexer node in whole driver units with dummies and a GPI pad, sleep clamp, N = 1, 2, 4, 8, 16 |
| octant_slice | xschem | cap_mim_m3_1 unit, NMOS gate stage on VDD_D and PMOS gate buffer on VDD_PA from GPI, split-gate switch (parameter units) |
| octant_enable | xschem | hvt header, four release flip-flops on LO_I, the Q release on LO_Q from the fourth one's master, park, sleep |
| octant_cell, octant_array, octant_top | spice | 15 cells of 16 units, groups A and B of 1, 2, 4, 8 |
| octant_decoder | SystemVerilog | amplitude and phase codes to registered cell selections |

The drivers start on the multiplexer node, so no enable gate sits in the LO path. Before the release the
phase lines are parked, and in sleep every GPI is clamped low, which grounds every bottom plate.
In the netlists the switch supply VDD_PA is the node VPA (Design failures, "Switch supply lost in the signoff deck").

## Results

All figures below are from the schematic (no layout is drawn yet), in one `.ci/run` on a fresh
clone of commit b9c186b with an empty HOME, with the leaf cells netlisted from xschem. It ended
SIGNOFF OPEN, with every failure in signoff/pending. The model has no figures yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_split |
|---|---|---|---|---|---|---|
| Output power at full code, dBm | at least 9 | 11.66 | 10.44 | 10.42 | 12.12 | 12.10 |
| Drain efficiency from VDD_PA, % | at least 30 | 63.70 | 65.37 | 63.65 | 58.45 | 58.49 |
| VDD_D power at full code, mW | at most 10 | 9.93 | | | | |
| Worst polar phase error, deg | at most 3 | 0.17 | 0.56 | 0.50 | 0.07 | 0.15 |
| Same, 8 fixed-seed mismatch samples, deg | at most 3 | 0.74 worst | | | | |
| Same, 50 fixed-seed samples by `make mismatch` on commit 17dd391, outside CI, deg | at most 3 | 0.81 worst, mean 0.47, sigma 0.16 | | | | |
| Worst ripple sideband, dBc | at most -32 | -41.44 | -33.44 | -36.98 | -48.11 | -40.16 |
| Wake to within 1 dB, ns | at most 50 | 9.08 | 9.15 | 9.08 | 9.09 | 9.11 |
| Sleep current, uA | at most 5 | | | | 0.13 | 0.085 (project row) |
| Vector error through the decoder, % of full scale | at most 8 | 2.61 | no figure, groups-only code 19 % off (unmet) | no figure, groups-only code 17 % off (unmet) | 2.28 | 2.63 |
| DE at 22.5 degrees over DE at 0 degrees (stretch) | at least 0.7 | 0.77 | 0.73 | 0.74 | 0.78 | 0.78 |

Project rows of the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_split |
|---|---|---|---|---|---|---|
| LO path delay modulation under ripple, ps/mV | at most 0.6 | | 0.767 (unmet) | | | |
| Latch delay from its causing LO edge, ps | at most 400 | | 339 | | | |
| Release to the right order of the lines, ns | at most 5 | 5.05 (unmet) | 7.46 (unmet) | 7.40 (unmet) | 5.01 (unmet) | 5.05 (unmet) |
| Delay spread between driver weights, ps | at most 5 | 3.71 | 8.54 (unmet) | 6.27 (unmet) | 3.22 | 8.28 (unmet) |
| Make-side gap of the switch gates, ps | at most 20 | 10.4 | 14.9 | 16.2 | 16.6 | 59.1 (unmet) |
| Lead of the turning-off gate, ps | at least 0 | 8.8 | 9.8 | 11.9 | 11.8 | 32.5 |
| Crowbar charge, % of the switching charge | at most 2 | 0.58 | 0.013 | 0.32 | 2.09 (unmet) | 3.47 (unmet) |

The release row misses only through its starts from sleep. Every latch left with both outputs at
one level is in order within 4.4 ns at every corner. The groups-only misses at ss_cold and ss_hot
come from an AM-PM that grows with slower edges (Design failures, "Groups-only code off at
ss_hot"). The decoder bench checked 32,768 codes against the Python mapping with no mismatch, and
no output was unknown after reset. Two planted circuit faults are [[fault]] entries. The switch
PMOS drawn as pfet_01v8 instead of pfet_01v8_hvt raised sleep current at ff_hot to 43.8 uA (a
`signoff sim` of pa_sleep on a patched copy), and the fault check of the CI run caught it through
sleep_ua. The 4-unit driver without its GPI pad raised the driver spread at tt to 29.1 ps, but that
row already fails at three corners, so signoff cannot count it yet. Every unmet row and every part not built yet stands in
signoff/pending with its reason.

Wall time of each bench run at tt in that CI run, with eight runs side by side on eight cores
(about one minute of netlist set-up included): pa_function 23.4 min, pa_phase 7.6 min (each of the
eight mismatch samples 6.6 to 7.5 min), pa_ripple 4.9 min, pa_wake 4.4 min, pa_full 2.7 min,
pa_backoff 2.0 min, divider_start 1.4 min and drive_skew 7 s; pa_sleep 1.6 min at ff_hot and
lo_path 3.9 min at ss_cold. The whole `.ci/run` took 38 minutes, of which the spec check took
37 minutes and the two planted faults 77 s. Every deck runs on ngspice's default settings, because
no faster setting held every figure within the tolerances (Simulation notes, "Solver settings and
windows").

## Benches

Every bench is a plain ngspice deck in benches/ that includes the leaf netlists, the SPICE levels
above them, the output network and the stimulus, and writes its waveforms for `octant.post`. The LO
comes through 50 ohm with 60 ps edges, the supplies through 0.2 ohm, EN and the selects through
2 kohm (a kit flip-flop's output). A window settles for 10 ns after any change and then spans
whole carrier periods. The steady-state benches start the LO supply's capacitor at its transmit
level, so that its 24 ns settling stays out of their windows (Simulation notes).

| Bench | Measures |
|---|---|
| pa_full | output power, drain efficiency from VDD_PA and VDD_D power at full code on line 0 |
| pa_phase | full code on each line in turn, worst error from 45 degree steps |
| pa_ripple | worst carrier sideband with 20 mV at 21.696 MHz on VDD_D, over one ripple period from 40 ns |
| pa_wake | EN at four offsets across an LO period, time to an envelope within 1 dB of its final value, failing on a wrong phase order |
| pa_sleep | both supply currents in sleep with the LO running and every transmission gate selected |
| pa_function | eight codes in all sectors through the decoder RTL in d_cosim at 27.12 MHz, worst vector error after one complex gain |
| pa_backoff | drain efficiency at 22.5 degrees over that at 0 degrees, amplitude 255 |
| lo_path | divider, LO supply, taps, one multiplexer, driver and 16-unit slice at ss_cold under the 21.696 MHz ripple: delay modulation of the path and of each segment, VDDLO, and each latch's delay from the LO edge that caused it |
| divider_start | enable network and divider alone, started from each latch stuck with both outputs at one level, from sleep with EN at four offsets and through two EN glitches of 0.92 ns: time from the release to the right order of the eight lines, and each pair's park margins |
| drive_skew | one cell of each weight fed from one phase line: delay spread between weights, NMOS to PMOS gate lead and gap on both edges, crowbar charge |
| decoder_bench, decoder_reset | the decoder RTL in Icarus over every code against the Python mapping, and unknown outputs after reset |

## Using it

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice,
xschem and Icarus Verilog. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failure stands in signoff/pending.

On a fresh machine:

| Command | Does |
|---|---|
| `make setup all` | checks the tools, installs the Python packages, netlists the schematics and builds the bench inputs |
| `make check` | the tests: pytest, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`.ci/run` runs both. Two longer sweeps run outside CI and write their records under results/:
`make mismatch` (pa_phase over 50 fixed seeds) and `make crossings` (each block's shortest bench at
the crossed corners in crossings/).
