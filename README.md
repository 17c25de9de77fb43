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
   I pair, Q pair (master-slave) --> PH[7:0], 24 taps on every line
        ^ park, ordered release              |
        |                                    v  every cell: 8 taps -> mux8 -> NAND2, inverter -+-> N gates (VDD_D)
   EN --- enable: header, clamps, release ---^                                                +-> P buffers (VDD_PA)
                                                SEL, SEL_N, OFF from octant_decoder           N slices: switch + MIM unit
                                                                                              -> RF_TOP -> L (Q 20) -> L-match -> 50 ohm
```

## Blocks

| Block | Source | Function |
|---|---|---|
| octant_latch | xschem | static differential latch, park to Q low |
| octant_divider | spice | I pair on LO_I, Q pair on LO_Q, one tap per line |
| octant_mux8 | xschem | eight taps, eight transmission gates, off pull-down |
| octant_drv_wN | xschem | NAND2 with en_cell, inverter, sleep clamp, NMOS gate driver, N = 1, 2, 4, 8, 16 |
| octant_slice | xschem | cap_mim_m3_1 unit, split-gate switch, PMOS gate buffer on VDD_PA (parameter units) |
| octant_enable | xschem | hvt header, release flip-flops on LO_I and LO_Q, park, en_cell, sleep |
| octant_cell, octant_array, octant_top | spice | 15 cells of 16 units, groups A and B of 1, 2, 4, 8 |
| octant_decoder | SystemVerilog | amplitude and phase codes to registered cell selections |

In the netlists the switch supply VDD_PA is the node VPA (Design failures, "Switch supply lost in the signoff deck").

## Results

RESULTS_TABLE

## Benches

Every bench is a plain ngspice deck in benches/ that includes the leaf netlists, the SPICE levels
above them, the output network and the stimulus, and writes its waveforms for `octant.post`. The LO
comes through 50 ohm with 60 ps edges, the supplies through 0.2 ohm, EN and the selects through
2 kohm (a kit flip-flop's output). A window settles for 10 ns after any change and then spans
whole carrier periods.

| Bench | Measures |
|---|---|
| pa_full | output power, drain efficiency from VDD_PA and VDD_D power at full code on line 0 |
| pa_phase | full code on each line in turn, worst error from 45 degree steps |
| pa_ripple | worst carrier sideband with 20 mV at 21.696 MHz on VDD_D, over two ripple periods |
| pa_wake | EN at four offsets across an LO period, time to an envelope within 1 dB of its final value, failing on a wrong phase order |
| pa_sleep | both supply currents in sleep with the LO running and every transmission gate selected |
| pa_function | eight codes in all sectors through the decoder RTL in d_cosim at 27.12 MHz, worst vector error after one complex gain |
| pa_backoff | drain efficiency at 22.5 degrees over that at 0 degrees, amplitude 255 |
| lo_path | divider, taps, multiplexer and driver alone at ss_cold, delay change with VDD_D and the latch delay |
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

`.ci/run` runs both.
