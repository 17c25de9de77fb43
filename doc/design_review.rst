Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below names a failing case, its severity, the fix taken into the plan (or why there is
none), and the test or run that covers it. Where the covering part is not built yet, the entry says
so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Ripple sideband at ss_cold. Gates change delay by 1.4 to 1.9 per volt there, so a 750 ps LO
       path gives 1.05 to 1.43 ps/mV and -28 to -31 dBc against -32 dBc.
     - serious
     - LO path on nfet_01v8_lvt and pfet_01v8, six gate delays (latch, tap, transmission gate,
       NAND2, two inverters), budget 0.6 ps/mV. Fallbacks are fewer stages, an RC-filtered divider
       supply and a supply-compensated stage.
     - lo_path bench at ss_cold (rows lo_path_sensitivity and lo_path_latch), row
       ripple_sideband_dbc at every corner
   * - A ring of four latches has 288 ps per latch, under two gate delays at ss_cold, and stops
       dividing by two.
     - serious
     - I pair and Q pair of master-slave latches with a 576 ps window each. The Q pair is released
       by a flip-flop on LO_Q that samples the I pair.
     - lo_path latch delay at ss_cold; divider_start from every latch stuck with both outputs at
       one level; pa_wake with EN at four offsets, failing on a wrong order
   * - With every switch gate on VDD_D, the switch PMOS conducts in sleep when VDD_PA is above
       VDD_D (200 uA at ff_split).
     - serious
     - Split-gate switch. The PMOS gate comes from a buffer on VDD_PA that rests at VDD_PA in sleep.
     - pa_sleep at ff_split (row sleep_split_ua) beside the locked row at ff_hot
   * - In sleep and at power-up the transmission gates follow the decoder's registers, and random
       states tie high and low phase lines together.
     - serious
     - Phase lines all low in sleep (the header is open), a tap inverter in front of every gate,
       decoder reset to SEL 0 and SEL_N 1, SEL one-hot or zero in every state, no select on an off
       cell.
     - pa_sleep with every transmission gate selected; decoder bench over every code, reset
       included (tools/decoder_bench.py)
   * - A selected gate hangs its multiplexer node on its line, so line delay moves with code by
       about 10 degrees.
     - serious
     - One minimum tap inverter per line in every cell, and one more in the divider, so each line
       carries 24 taps whatever the code. Gate k takes the tap of line k+4.
     - row function at every corner; the model's code-dependent phase error (model not built yet)
   * - Measurements that pass on nothing: a parked divider reads a wake of 0 ns, missing ripple or
       carrier reads -150 dBc.
     - serious
     - The wake measurement fails unless the final carrier is above 9 dBm and 20 dB above the
       level before EN. The sideband measurement fails unless the core's VDD_D ripple is 20 mV
       within 5 % and the carrier is above 9 dBm.
     - tests/test_post.py, dead and missing inputs of both
   * - The decoder never runs with the array. A reversed SEL bus passes the decoder bench and a
       bench fed from the Python mapping alike.
     - serious
     - pa_function drives codes through the decoder RTL in d_cosim at 27.12 MHz. The mapping gives
       only the expected vectors.
     - rows function_tt and function
   * - VDD_D power left out driver drain loads, gate wiring and the phase path. Output power left
       out the shunt capacitor's loss.
     - moderate
     - Budgets rewritten at 8.5 mW and 10.6 dBm, with the PMOS gate drive moved to VDD_PA.
     - pa_full vdd_d_mw at tt, pout_dbm at every corner
   * - Simulation cost was counted on 800 transistors.
     - moderate
     - Windows of 10 ns settling and whole carrier periods. A cell's N slices are one instance
       with a units parameter, so the array has about 1,400 transistors.
     - CPU time of each bench and CI wall time, recorded in the README
   * - The decoder was left out of sleep and wake. Its registers leak, a running clock costs
       39 uA, and loading a symbol after EN costs 37 ns of wake.
     - moderate
     - clk_en gates the decoder clock through a latch and AND, the first symbol is loaded before
       EN, EN stays out of the decoder's registers.
     - pa_sleep with the decoder's routed netlist as kit cells, once the flow exists (pending)
   * - SEL and SEL_N of different flip-flops skew at a symbol change, so an old and a new gate
       conduct together.
     - moderate
     - The tap inverters confine the overlap to one cell's multiplexer node.
     - a symbol-change run through the decoder at ss_cold and ff_hot with its effect on EVM
       (pending with the model)
   * - EN released the I pair without synchronisation. A release just before LO_I closes the master
       can leave it near mid-rail while the Q release samples it, so lines 1, 3, 5 and 7 come out
       180 degrees off until the next sleep.
     - serious
     - EN passes four flip-flops on LO_I falling before it releases the I pair, so that the
       release reaches the master while it is opaque. The Q release is set on the first LO_Q fall
       after the I release, from the master node of the fourth flip-flop, so its setup and hold
       come from the quarter-period lag of LO_Q. The last flip-flop of each pair is now clocked
       from the LO pins and its slave node is PARK, so PARK and PARKB land inside the opaque half
       period at every corner (Design failures, "Q pair started half a carrier period late at
       ss_cold").
     - divider_start at every corner (park margins, starts from sleep at four EN offsets);
       pa_wake at every corner; pa_phase at ss_cold
   * - Phase codes rotated the output backwards, since line k lags line 0 while the code counts
       lead. Every 64-QAM symbol came out conjugated, and both the decoder bench and pa_function
       followed the same convention.
     - serious
     - The phase code is a lead. Count a goes on line (8 - k) mod 8 and count b on line
       (7 - k) mod 8, and pa_function compares with A exp(+j theta), not with the units that the
       mapping placed.
     - tests/test_mapping.py (all codes against A exp(+j theta)); row function
   * - A dead binary group passes every row. Its largest share is 15 units, 5.9 % of full scale,
       under the 8 % limit.
     - serious
     - pa_function carries amplitude 30 at 22.5 degrees into a sector, where a = b = 15 uses only
       the two groups, and fails if that vector's own error exceeds 10 %.
     - pa_function at every corner; tests/test_post.py

Second round
------------

After the first cut was built, one reviewer read its netlists and ran three short decks of the
drivers and slices, and another read the revised plan (LO supply, drawn core, model, simulation
cost) by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The switch gates overlap. GN falls 51 to 75 ps after gp in a 16-unit cell and up to 114 ps
       in a 1-unit cell, so the PMOS turns on before the NMOS turns off, at an estimated 11 to 18 %
       of VDD_PA power. The other edge leaves up to 140 ps of dead time, in which the bottom plate
       overshot to 2.25 V at ff_split.
     - serious
     - Gate stages in each unit from the cell's GPI net. The GN stage is weak up and strong down,
       the gp buffer strong up (2.4 um hvt) and weak down, both on VDD_PA, so the turning-off gate
       leads on both edges, by 8.8 to 18.3 ps at the five corners. The make-side gap meets 20 ps
       except at ff_split (24.9 ps), and the crowbar misses 2 % at ff_split (3.73 %), so the case
       stays open there (signoff/pending). With the GN stage on VDD_D the gap was 59 ps at ff_split
       (Design failures, "Driver weights and switch gates", attempt 10).
     - drive_skew at every corner (rows drive_skew_ps, drive_lead_ps, drive_crowbar_pct); pa_full
       drain efficiency
   * - The lo_path latch figure was taken from the last LO edge of either sense, so it wrapped at
       576 ps. A 700 ps latch read 124 ps and passed the 400 ps row.
     - serious
     - The latch delay is measured from the LO rising edge that caused the output, and the
       measurement fails when edge counts differ or a delay reaches half an LO period.
     - tests/test_lo_path.py (a 700 ps latch must fail); row lo_path_latch at ss_cold
   * - The PMOS gate buffer's pfet_01v8 sits on VDD_PA with its gate swinging only to VDD_D. At
       ff_split it conducts 66 uA per 16-unit slice while its input is high, about 1.1 mW.
     - moderate
     - The buffer's pull-up is pfet_01v8_hvt, which cut the leak at ff_split from 66 to about 24 uA
       per 16-unit cell while GPI is high. It still conducts, so the case stays open. A level shift into
       the VDD_PA domain took it to 14 to 71 nA a cell but drew 37 mW from VDD_PA and broke the
       drain efficiency row, so it was reverted. A gate stage per cell is the next attempt (Design
       failures, "Driver weights and switch gates").
     - drive_skew crowbar at ff_split; pa_full and pa_sleep at ff_split
   * - A decoupling capacitor behind the LO header discharges in sleep and recharges through
       20 ohm at every wake, so the ramp and not the release sets the pairs' order.
     - serious
     - The LO supply runs VDD_D, filter resistor, capacitor and then the header, so the capacitor
       stays charged in sleep.
     - pa_wake at every corner with EN at four offsets; divider_start
   * - The taps' current grows with the number of cells on, so taps on the 20 ohm filter would turn
       code into about 6 mV of droop, a 0.5 degree AM-PM with a 24 ns memory.
     - moderate
     - Only the four latches, whose load does not depend on code, sit on the filtered node. The
       taps stay on the main header.
     - lo_path (VDDLO and its ripple); row function at every corner
   * - pfet_01v8_lvt has no bin at L = 0.15 um, and at 0.35 um it loads every phase line about
       40 % more.
     - moderate
     - Dropped from the plan.
     - none needed
   * - A skew bench on the schematic drivers never sees the drawn wiring. A 1-unit cell's unit
       sits at the array centre, 70 to 80 um from its driver, about 24 ps at ss_hot against the
       5 ps budget.
     - moderate
     - The gate wire estimates were redrawn from a common-centroid floorplan, and drive_skew moves
       onto the extracted core. The drawn core puts the 1-unit cells' units 114 to 125 um from
       their drivers, and its extracted gate nets are 30 fF for a 1-unit cell and 104 to 123 fF for
       a 16-unit cell, against estimates of 12.8 and 53 fF, so the small drivers must be sized
       again against the extracted loads.
     - drive_skew at every corner now; on the extracted core at ss_hot and ss_cold once the models
       configuration lists it (drawn_array in signoff/pending)
   * - The extracted core has about 2,400 MOSFETs against 1,400, so CI would grow to an estimated
       80 minutes, and KLU in the global [spice] options breaks the model's .noise run.
     - moderate
     - Solver settings are chosen deck by deck against the default settings, and windows are
       trimmed (Simulation notes, "Solver settings and windows"). The drawn core has 3,155 MOSFETs,
       728 of them in the 91 dummies, and its 34 ns core_full run took 12.4 minutes a corner, so a
       gate stage per cell and dummies without transistors are weighed before the whole-circuit
       benches move onto it.
     - CI wall time and each bench's CPU time in the README
   * - The pa_wake record ended 31 ns after EN, and its final value was the last three periods of
       that record, so a slow tail was judged against an unsettled value.
     - moderate
     - The measurement fails unless the last three carrier periods agree with the three before
       them within 0.1 dB.
     - tests/test_post.py (a wake with a 60 ns tail that would read 47 ns must fail); row wake_ns

Third round: the cell path, slice and LO supply as built
--------------------------------------------------------

The drivers, slice and LO supply changed the plan beyond its named steps, so one more reviewer, who
had only the specification and a summary of the changed plan, read it and ran short decks of a
unit slice and a header on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The summary did not say which rail the driver's inverter sits on. On VDD_D, in sleep the
       multiplexer nodes fall with VDDV and every driver's PMOS fights its GPI clamp, about 11 mA
       over 23 cells at ff, 85 C, 1.98 V, with the switch PMOS turned on.
     - serious
     - None needed in the design: the inverter sits on VDDV behind the sleep header, so in sleep it
       has no supply and the clamp holds a floating GPI. The summary was corrected.
     - pa_sleep at ff_hot (row sleep_ua) and ff_split (row sleep_split_ua), every gate selected
   * - With the gp buffer's pull-up as given in the summary (one 0.8 um hvt device), gp rises 15 to
       74 ps after GN, so the switch overlaps on the bottom plate's falling edge, 2.2 to 3.4 fC
       against a 2 % budget of 1.1 to 1.4 fC. With VDD_D at 1.98 V and VDD_PA at 1.62 V the skew
       reaches 122 ps at ss, -40 C.
     - moderate
     - The design's pull-up is three such devices (2.4 um), strong up and weak down as the summary
       intended, and drive_skew shows the turning-off gate leading by 8.8 to 18.3 ps at the five
       corners. With the GN stage on VDD_D the crossing with VDD_D above VDD_PA overlapped by
       31.6 ps. With both gate stages on VDD_PA the gates lead by 8.1 ps there, with 9.7 ps of
       make-side gap and 0.24 % crowbar, and only the spread misses (5.48 ps).
     - drive_skew at every corner (rows drive_lead_ps, drive_skew_ps, drive_crowbar_pct); the
       crossing tt_dd_above_pa in make crossings (signoff/pending)
   * - The LO filter's 24 to 33 ns time constant turns the latches' 0.65 mA start into a 13 mV step
       on VDDLO, larger than the filtered ripple, so a ripple run must wait about 100 ns before its
       window, and early windows read up to 0.6 dB low.
     - moderate
     - The steady-state benches start the filter capacitor at its transmit level by .ic, and
       pa_ripple measures one ripple period from 40 ns, within 0.05 dB of windows from 60 to
       120 ns at ss_cold (Simulation notes, "Solver settings and windows").
     - pa_ripple at every corner; pa_full vdd_d_mw at tt
   * - The filter's attenuation at 21.696 MHz is 10.7 dB at typical values, not 12 dB, with
       20.0 ohm and 1.20 nF (wRC = 3.27). At res and cap low and -40 C it is 8.2 dB.
     - minor
     - The figure in the plan's summary was corrected. lo_path measures the VDDLO ripple itself
       (5.8 mV at tt, 4.8 mV at ss_cold, 7.6 mV at ss, -40 C with res and cap low).
     - lo_path (vddlo_ripple_mv); the crossing ss_cold_rc_low in make crossings
   * - The enable network still makes en_cell, which no cell uses, and the 4-unit driver's three
       dummy units cannot split evenly between driving and bare gates.
     - minor
     - The 4-unit driver's three dummy units are one driving a dummy node and two bare gates, which
       drive_skew covers. en_cell and the array's port for it were later removed from the enable
       network and the netlists.
     - drive_skew spread at every corner covers the 4-unit load

Fourth round: the corners landing, the first drawing and the slice's gate interface
-----------------------------------------------------------------------------------

After the corners work landed, one reviewer read the netlists, the layout script and the failure
notes and ran three short decks. Two fresh reviewers then read the revised plan alone, the second
after the plan had joined the slice's gate stages in a cross-coupled pair. The architecture is the
one after these findings. Where a part is not built yet, the entry names it and signoff/pending
holds it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - AM-PM: a line's component arrives later the fewer units it carries, because each unit
       charges into a top plate that the rest hold still. The groups-only code missed by 17 % of
       its own amplitude at ss_hot and 19 % at ss_cold, so the function row gave no figure there.
     - serious
     - A fixed AM-PM table in the decoder (each line turned by its own count's phase, both by one
       rotation for a + b, angles in 1/64 of a phase step), set once from the line bench's runs at
       every corner. pa_function now holds every code to 10 % of its own amplitude. Stronger make
       edges behind a gate interface in each slice cut the raw curve at ss_hot from 11.78 to 9.13
       degrees but cost drain efficiency on the extraction (28.35 %), so that slice was not kept
       (Design failures, "Slice gate interface behind an input inverter").
     - amp_pm by make amp-pm (row amp_pm_raw_deg at ss_hot, results/amp_pm.csv); pa_function at
       every corner (rows function_tt and function); make function-holdout
   * - The first drawing couples the gate tracks (20 to 38 fF between cells) and hides their
       resistance, so the driver spread on the extraction reached 34 to 53 ps.
     - serious
     - Binary groups next to their drivers, spacing and shields, and the tracks' ladder in the
       folded netlist. Not built yet: it comes with the drawn core's move into the whole-circuit
       benches.
     - drawn_array in signoff/pending; drive_skew on the folded extraction once built
   * - GPI at VDD_D drives gate stages on VDD_PA, so the dead time moves with the split and the
       make edges must stay weak.
     - serious
     - Planned: each slice takes GPI into its own input inverter on VDD_PA, the drivers staying on
       VDD_D. The form tried (0.104 uA a unit of split-supply leak at ff_split, every drive row met)
       was not kept for its drain efficiency, so the case stays open with the drive rows and
       buffer_split_leak in signoff/pending.
     - drive_skew at every corner and at the crossings; pa_full and pa_sleep at ff_split
   * - The crowbar figure left out the GN stage (ff_hot read 1.86 % and met, 2.56 % counted), and
       drive_skew never saw a small component against a held top plate.
     - serious
     - drive_skew counts the crowbar through the switch and every gate stage on VDD_PA that its
       post lists, and adds 4 units switching against 266 held ones, whose bottom-plate lag it
       prints.
     - tests/test_drive_skew.py (a known GN-stage overlap must appear, a stage left out, a missing
       stage current); drive_skew at every corner (row drive_crowbar_pct)
   * - The LO supply's 1.2 nF of stacked MIM takes 0.30 mm², and a quarter of it fails the path
       budget.
     - serious
     - 40 ohm and 600 pF as a MOS capacitor under stacked MIM. Not built yet.
     - lo_supply_area in signoff/pending; lo_path at ss_cold; pa_ripple at every corner
   * - Drivers on VDD_PA would leak in sleep through standard-threshold PMOS devices resting off.
     - serious
     - The drivers stay on VDD_D. The rule stands for every stage on VDD_PA that rests low in
       sleep; in the landed slice no gate stage rests low, and the switch PMOS is pfet_01v8_hvt.
     - pa_sleep at ff_hot (row sleep_ua) and ff_split (row sleep_split_ua)
   * - A level shifter's input floats in sleep once the header opens.
     - serious
     - No shifter is built. GPI is held low in sleep by each driver's clamp.
     - pa_sleep with every gate selected at ff_hot and ff_split; pa_wake at every corner
   * - Folding per cell is not exact once the track ladder is added, by up to 8.7 ps.
     - moderate
     - Fold per ladder node. Not built yet: it comes with the folded extraction.
     - drawn_array in signoff/pending
   * - One fixed table leaves half of the corner spread, and a bench that stops at 15 units
       extrapolates the table to 1 unit.
     - moderate
     - The line bench runs 236, 92, 30, 15, 4 and 1 units at every corner by make amp-pm, and the
       table's generator prints the residual at each count and corner. A second code set, kept
       out of the table's setting, runs at every corner by make function-holdout.
     - make amp-pm; make function-holdout (results/function_holdout.csv)
   * - The LO filter node sags about 50 mV as the latches start, which reads as phase drift inside
       a window.
     - moderate
     - Decks start the node at its loaded value and check it inside the window, with the smaller
       LO filter. Not built yet; the decks start it at 0.99 VDD_D today.
     - lo_supply_window in signoff/pending
   * - Strong make edges paid from VDD_D: keeping today's strength behind an interlock adds
       10.15 mW at tt.
     - serious
     - Planned: the input inverter in each slice carries GPI's whole load. The form tried took GPI
       from 4.04 to 1.22 um of gate a unit and VDD_D power at tt from 8.16 to 6.48 mW, but was not
       kept (drain efficiency). The landed slice draws 8.16 mW of VDD_D at tt.
     - pa_full at tt (row vdd_d_power_mw)
   * - A cross-coupled interlock gives 30 to 117 ps of dead time against 20 ps.
     - serious
     - The interlock was dropped. The form tried instead (GN stage with an lvt break device, gp
       buffer of standard devices, inverters in front with split outputs) met the skew and lead
       rows at every corner, and missed the gap at sf, -40 C (47.5 ps) and ff with res and cap high
       (28.6 ps). It was not kept, so the landed slice's gap misses at ff_split (24.9 ps).
     - drive_skew at every corner (rows drive_skew_ps, drive_lead_ps) and at the crossings
   * - The interlock's feedback devices load both gate nodes and cut drain efficiency at ss_hot
       from 50 to 44.8 %.
     - moderate
     - The interlock fell. The gate interface tried instead was larger than that budget assumed:
       strong make devices (4 um) and a 3/1.5 um restoring inverter brought VDD_PA power at ss_hot
       to 30.1 mW and drain efficiency to 36.7 % on the schematic and 28.35 % on its extraction,
       under the 30 % row, so it was not kept.
     - pa_full at every corner (row drain_efficiency_pct)
   * - Which supply each stage sits on was undecided (the GN stage on VDD_PA, the drivers on
       VDD_D).
     - moderate
     - Decided: each cell's tapered driver is the driver and runs on VDD_D, the slice is the
       switch with its own gate stages on VDD_PA (both of them since the tenth driver attempt).
     - pa_full vdd_d_mw at tt; the architecture's Blocks section
   * - Switch resistance turns every line by the off count, not by a line's own count, so a table
       from one-line runs alone would turn each line of a full diagonal wrongly.
     - moderate
     - The decoder turns both lines by one rotation for a + b. The line bench runs each count alone
       and beside line 7 with the same count, and separates the two parts.
     - amp_pm (figures off_deg_per_unit and own_deg_N); pa_function at every corner

Whole circuit on the extracted core
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - On the extracted core the whole circuit fails the VDD_D power row at tt and the ripple row
       at ss_cold; the benches simulate schematic cells with estimated gate wiring.
     - serious
     - Not built yet.
     - drawn_array in signoff/pending
