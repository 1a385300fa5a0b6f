Design review
=============

The plan was reviewed before any circuit was designed, by reading the specification, the
locked limits and the plan side by side and working each case by hand from the kit's model
files. No simulation was run for the review itself. A second reading of the plan later added
the cases C1 and C2. The table keeps each case that held for the plan, the fix taken and the
run or test that covers it now. A case marked "pending" is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 40 um2 lvt PMOS pair gives 2.44 mV offset sigma alone (10.89 mV um), so a
       30-sample estimate reads above 3 mV about one seed in six.
     - serious
     - Pair at W*L >= 150 um2, mirror at >= 80 um2, divider units at least 2 um wide.
     - row offset_sigma (30 samples at tt)
   * - R2
     - An offset taken as v(inp) - v(inn) misses the divider's ratio mismatch, about
       3.2 mV input-referred with narrow units.
     - serious
     - The figure is v(out)/2 - v(inp); v(inp) - v(inn) is printed beside it.
     - row offset_sigma
   * - R3
     - At inp = 0.3 V, ff_hot and the fs section at 85 C leave the pair's drain with
       0.17 V and 0.06 V, so the first stage's gain collapses at out = 0.6 V.
     - serious
     - Mirror and second stage are nfet_01v8_lvt, which lowers VGS3 by about 0.1 V. The
       pair's n-well moved from its sources to vdd, because the lvt threshold still fell
       too far at ff_hot; body effect now raises it most at low inputs.
     - rows open_loop_gain and settling_fall; the op bench at tt, ss_cold, ff_hot and the
       crossings (``make crossings``)
   * - R4
     - M6 sized like the mirror puts about 2 pF on o1, so p2 drops to about 14 MHz and the
       phase margin to about 51 degrees at ff_cold.
     - serious
     - M6 at L of about 0.5 um with W set by VGS6 = VGS3.
     - rows phase_margin_fast and phase_margin_quiet
   * - R5
     - The large pair loads inn with 0.4 to 0.65 pF behind 10 kohm, a pole that costs 6 to
       19 degrees at crossover.
     - serious
     - A MIM lead capacitor Cf across Rf, inside the probed loop.
     - rows phase_margin_fast and phase_margin_quiet
   * - R6
     - A 99% crossing minus the ramp time is negative at every corner, and a first crossing
       misses an overshoot; clamping to 0 would pass a dead core.
     - serious
     - bias_us is the last exit from the 1% band after the ramp, minus 10 us, 0 if none.
       A core outside its bias window at 60 us, or whose start-up branch still conducts,
       gets 50 us, the whole time after the ramp, so it fails rather than voiding the run.
     - row startup; tests/test_startup.py; the start-up fault
   * - R7
     - Switching M7b's gate between vdd and vbp dumps about 0.1 pC on vbp and can drop the
       reference into its zero-current state.
     - serious
     - M7b's gate stays on vbp and a series PMOS in its drain turns it off; vbp has a MIM
       decoupling capacitor to vdd.
     - row function (fast, quiet, reserved, power-down, fast)
   * - R8
     - An operating point in the zero-current state gives thirty equal offsets (sigma 0),
       leakage as supply current and no settling exit, and each reads as a pass.
     - serious
     - Every bench that starts from an operating point voids its run when the bias is
       outside its window; settle first checks that out reached 2 inp.
     - rows offset_sigma, supply_current, settling_rise, settling_fall; the start-up fault
   * - R9
     - Fast to quiet at out = 1.1 V: the empty Cc2 kicks o1 by 0.3 to 0.4 V and the output
       recovers in about 0.5 us.
     - minor
     - The function bench samples 2 us after each mode change; the datasheet will state the
       recovery.
     - row function
   * - R10
     - At ss_hot in quiet mode the divider alone gives 15.2 nV/rtHz, and a 40 um2 NMOS
       mirror's flicker noise about 32 nV/rtHz at 100 kHz.
     - minor (stretch row)
     - Larger pair and mirror, 60 uA tail; an unmet figure stays printed.
     - stretch row noise
   * - R11
     - At ss_cold the bias is 0.56 to 0.7 of typical and M7 also charges Cc1, so the rising
       slew takes 53 to 70 ns.
     - minor
     - Settling budget of 290 ns at ss_cold with the slower slew.
     - row settling_rise
   * - R12
     - The supply budget counted the divider's 27.5 uA beside M7's 200 uA.
     - minor
     - Budget of 282 uA.
     - row supply_current
   * - C1
     - The locked corners always pair ss with high resistance. With ss transistors and low
       resistance at 1.7 V the reference's current rises by up to 1.76 times, and the plan's
       beta-multiplier stack of about 1.45 V would run out of headroom.
     - serious
     - Crossings of ss with low passives and ff with high passives at 1.7 V and both
       temperature ends were added. The built reference keeps M2 at least 0.71 V above
       VDSAT there, because M2's gate is not in the supply stack, and starts before the ramp
       ends.
     - ``make crossings`` (op and startup at every crossing), recorded in doc/crossings.txt
   * - C2
     - The open-loop gain was measured in fast mode only, while quiet mode leaves M6 with
       about 40 uA at ss_cold and out = 1.1 V and loses about 4 dB.
     - serious
     - gain_db is the lowest over both modes and out = 0.6, 0.85 and 1.1 V, and quiet mode
       was designed to the 64 dB target (66.7 dB at ss_cold in a schematic run).
     - row open_loop_gain at every corner

Review of the first cut
-----------------------

The schematic that met every binding row at the five locked corners was read again with its
netlists, waveforms and the crossing runs. Each case below was repaired, and the last column
names the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Repair
     - Covered by
   * - F1
     - Open-loop gain at the fs crossing at 1.7 V and 85 C read 56.3 dB in quiet mode at
       out = 0.6 V, because the pair sat 137 mV above VDSAT and o1 sat 33 mV below d1.
     - M6 split into halves, one switched off in quiet mode, and the mirror widened to
       120/4, so the pair keeps 170 mV and o1 follows d1 in both modes (design notes).
     - ``signoff run signoff/botbuf_crossings.toml`` in CI: open_loop_gain, both phase
       margins, startup and both settling rows at fs_hot, ff_lowv_hot and ss_lowrc_cold
   * - F2
     - startup read 0 us at every corner, because the bias settles before the ramp ends,
       so the figure showed no margin.
     - The startup bench records the supply, and its post script prints entry_vdd, the
       supply at which v(nr) first comes within 1% of its final value.
     - tests/test_startup.py; the startup row of ``signoff run signoff/botbuf.toml``
   * - F3
     - The README named ``make venv`` as a set-up step.
     - The README names ``make sim`` and ``make test``, and ``make test`` sets up its own
       environment.
     - ``.ci/run`` on a clean clone
   * - F4
     - The package's title line named a behavioural model that does not exist yet.
     - The title names what the package holds, the measurements.
     - reading of botbuf/__init__.py
   * - F5
     - Start-up and fast-mode phase margin were judged only at nominal matching.
     - Rows startup_mismatch (16 samples at ss_cold and ff_hot) and
       phase_margin_fast_mismatch (16 samples at ff_hot), every sample holding.
     - ``signoff run signoff/botbuf.toml`` in CI

The model, the mode decoder's testbench and flow, and the datasheet added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Repair
     - Covered by
   * - M1
     - The model, rebuilt from separate block runs, missed the transistors' 0.1% settling time
       by 21 to 84%, because the pair's input coupling, the bias line, the mirror's pace at
       low current and the tail's charge were missing.
     - Five-port OTA, vbp as a node, mirror diode node with its DC law, tail capacitance from
       the common-mode drive (design notes, "Model"). That left a miss at ss_hot (33%), where
       the transistors' overshoot sat within 0.2 mV of the 0.1% band, and later one at ff_hot
       on the extracted macro. The trim DAC's load on tap, vbp's coupling under the pair's
       gates and the tail's own share of the bias then closed it at every corner (design
       notes, "Late ringing short in the model").
     - row model_agreement at every corner
   * - M2
     - The plan states a recovery of about 0.5 us after a change of mode, and the function
       bench samples 2 us after each change, but no row held the recovery.
     - Bench mode_change at out = 1.1 V, the worst kick, and rows mode_change_to_quiet and
       mode_change_to_fast (at most 2 us).
     - ``signoff run signoff/botbuf.toml`` at every corner
   * - M3
     - A decoder that reads a reserved code as fast would put the 3 pF loop in place with
       nothing in the analog rows to notice.
     - The testbench compares every code and every change of code with a reference table
       and checks quiet_n against quiet, after the pins float and once they are driven.
     - row logic_bench; fault reserved_code_powers_down (a decoder that powers down on 11
       as well), which replaced reserved_code_fast when code 10 became power-down
   * - M4
     - Cc1 drawn from one 1 pF unit in both the schematic and the layout passes LVS.
     - The fast-mode phase margin falls to 38.8 degrees at tt (loopgain bench), and the
       model bench reads Cc = 1.05 pF and a crossover of 15.9 MHz instead of 3.11 pF and
       7.70 MHz.
     - row phase_margin_fast; fault cc1_one_unit
   * - M5
     - The datasheet gave 0.5 us for a mode change (0.570 us measured) and 7.5 sigma of trim
       range from one low 0.81 mV offset draw.
     - Now 0.6 us, and the 0.81 to 1.15 mV draws.
     - no bench reads the text

Review of the offset trim
-------------------------

The plan's offset trim was reviewed before the DAC was designed, by hand from the measured
I_D/gm1 of the pair and the kit's mismatch constants, with no simulation. The last column
names what covers each case in the built design. Building the DAC added the case T7, which
moved the DAC from the first stage to the divider.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Repair
     - Covered by
   * - T1
     - With five magnitude bits, a 70 nA unit copied from the bias gives 0.249 mV a step at
       ff_hot and 4.4 mV full scale at ss_cold, because I_D/gm1 spreads 1.74 times over the
       corners.
     - A sign and six magnitude bits, and a unit current that follows 1/R, so the step is
       the unit current times 2.5 kohm of the divider's own resistor. The average step is
       0.100 to 0.112 mV over the five corners.
     - rows trim_lsb, trim_range, trim_step_min and trim_step_max at every corner
       (trim_sweep bench)
   * - T2
     - A full-scale code with no mismatch is an offset of 6 to 8 mV, so the function row
       reads about 2% and the settle bench voids both edges on its own gain check.
     - Function and settling stay at code 0. The full-scale codes run the gain, both phase
       margins, PSRR, supply, start-up, both mode changes and noise, and the trimmed
       function row runs each searched sample at its own code.
     - rows ending in _trim_full_scale at every corner (noise at ss_hot, printed); row
       trimmed_function on 16 samples
   * - T3
     - A 0.2 mV residual row against a 0.194 mV step leaves no room for an uneven step, and
       the 0.5 mV temperature row also carries the 27 C residual and the untrimmed drift.
     - The search keeps the better of the code found and the next one up. The untrimmed
       drift of the 16 samples was measured first (0.08 to 0.14 mV, the same sign for every
       sample) and the DAC's own drift was held under 2%.
     - rows trim_residual and trim_residual_temp on 16 samples; the trim bench prints the
       untrimmed offsets and their drift beside them
   * - T4
     - The stock flow's netlist of the decoder holds port buffers and cells that Yosys alone
       never wrote, has no power pins, and its die straps met4 and met5 over the MIM layer.
     - The flow runs with its own power grid (met1 rails, one met2 strap pair) on a 17.48 x
       34.68 um die, and keeps port buffers out. One netlist is written from the routed
       database with power pins and converted to ``spice/botbuf_ctrl.spice``, which every row
       simulates and LVS matches. The build runs the flow and the converter before signoff.
     - rows logic_bench and flow_*; row ctrl_levels and LVS of ``botbuf_ctrl``, of the
       amplifier and of the macro; the regeneration check at the end of ``.ci/run``
   * - T5
     - A search that treats the sign as a magnitude bit keeps it at magnitude 0, where it
       injects nothing, and half the samples end at full scale on the wrong side.
     - The sign comes from the code-0 reading, then only magnitude bits are searched. The
       bias window is checked after every operating point, and the deck sets no seed.
     - row trim_residual; fault trim_sign_swapped (every sample ends at 6.6 to 8.4 mV)
   * - T6
     - A compensation bank folded with dummies on every side takes about 17,000 um2.
     - A 3 by 4 array of the nine units and three dummies, Cc1 and Cc2 on one centroid, with
       Rz and the switches in a column beside it: 108.23 x 73.38 um, 7941.7 um2, against
       7454.9 um2 for the single row.
     - rows cc_fast and cc_quiet, phase_margin_fast; faults cc1_one_unit and
       bank_unit_on_wrong_rail on the folded bank
   * - T7
     - A DAC on d1 or o1 runs the pair at currents that differ by the trim current, so the
       tail's and the pair's output conductances turn the input common mode into a
       differential current. The dcgain row read 54.7 dB at ss_cold at code -63, and an
       ideal tail lifted it only to 59.6 dB.
     - The DAC sources or sinks its current at the divider node one unit below out, where
       2.5 kohm turns it into an offset and the pair stays balanced. d1 stays inside the
       OTA. The full-scale gain is within 1 dB of code 0 at every corner.
     - row open_loop_gain_trim_full_scale at every corner

Review of the power-down plan
-----------------------------

The power-down plan was reviewed by reading the specification, the function bench and the
decoder against it, with no simulation. W1 came later, from a run of the extracted core at
code +63 in which only the trim DAC's vbp was held at vdd and then released.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The function bench held code 11 from 34 to 38 us and sampled 2 us after each change.
       With 11 as power-down, out falls through the divider with about 19 pF on it, so those
       samples read 87 to 99% error, and a sample 2 us after waking falls inside the 5 us
       wake-up budget.
     - serious
     - The reserved span keeps code 11 alone (30 to 34 us). A power-down span on code 10
       (34 to 38 us) checks that out is below 50 mV, and the first sample after waking is
       taken 5 us after the release. The trim bench plays the same sequence.
     - rows function, function_typical and trimmed_function; the trim test
       ``trim_function_awake_in_power_down``
   * - P2
     - With power-down on code 11, a change from 01 to 10 with mode1 rising 1 us before mode0
       falls holds 11 for the whole skew and costs a full wake-up between two quiet codes,
       and a stray mode1 in quiet mode powers the part down.
     - minor
     - Power-down is code 10 and the reserved code is 11, so quiet = mode0 and pd = mode1 and
       not mode0. No change between two legal codes passes through power-down.
     - the decoder's testbench over every code (row logic_bench) and the fault
       reserved_code_powers_down; rows wake_fast and wake_quiet
   * - W1
     - The DAC's 79 unit gates put about 13 pF on pg, charged by its 0.67 uA reference, so
       out took 7.2 us (tt), 7.0 us (ss_cold) and 5.9 us (ff_hot) to come within 0.1% at
       code +63. A code of 5 or more moves out by more than the band, and a wake-up row at
       code 0 cannot see it.
     - serious
     - 64 reference units at 2.7 uA, units of 0.5/10 um with a quarter of the gate area, a
       0.5 uA na stage, and na and pg held in power-down (design notes, "Trim DAC slow to
       wake").
     - rows wake_fast_trim_full_scale and wake_quiet_trim_full_scale at every corner;
       wake_after_ramp

Review of the noise plan
------------------------

The plan to bring the quiet-mode noise under its stretch limit was reviewed by reading the
specification, the built circuit, its benches and the design notes, and by working the cases
by hand, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A filter on the DAC's gate lines low enough to help at 100 kHz (a time constant of
       about 16 us) holds the trimmed amount back for 50 to 120 us after a supply ramp or a
       wake-up. The trimmed function row's -3.3 mV sample then reads 1.1% at inp = 0.3 V,
       and every trimmed wake-up misses 5 us.
     - serious
     - No filter. The DAC's noise is cut at its sources: four feed and xn1 units, two xn2
       units into 128 reference diode units at the same unit current, and a sink mirror
       degenerated by 110 kohm a side (design notes, "Trim DAC noise at full scale").
     - rows noise_trim_full_scale, trimmed_function, wake_fast_trim_full_scale and
       wake_quiet_trim_full_scale
   * - N2
     - The plan read the mirror as weak-inversion with 2.8 times the pair's gm, but
       gm3/gm1 is 503/355 uS at tt (moderate inversion), and the noise ratio comes from the
       kit's NMOS excess noise. NMOS sinks would need about 90% of the pair's current, and a
       wider pair alone costs about 45 mV of the fs_hot headroom.
     - serious
     - The levers were ranked again from the measured gm. Four more tail units join in quiet
       mode behind a drain switch, with their gates on vbp in both modes, and the second
       stage's halves were resized so that VGS6 follows VGS3 in both modes (design notes,
       "Quiet-mode noise").
     - row noise at every corner; open_loop_gain at the fs_hot crossing; phase_margin_quiet;
       mode_change_to_quiet and mode_change_to_fast

Review of the whole buffer drawn
--------------------------------

The plan to draw the divider, the trim DAC, the decoder and the wiring, and to extract the
amplifier as one cell, was reviewed by reading the plan, the benches and the drawn core, with
no simulation. The plan's review calls the first three cases M1 to M3, and they are listed
here as L1 to L3 because M1 to M4 above are the model's. L4 and L5 are the repairs that the
reviews of the drawn core asked for, and L6 came from the area of the first drawing of the
macro.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Repair
     - Covered by
   * - L1
     - The amplifier extracted as one cell flattens and renames its blocks' nets, so the
       benches that read the bias window on ``xdut.xamp.xbias.nr`` would find no such vector
       and every row would fail. ``botbuf_amp`` lived in ``spice/botbuf.spice``.
     - ``botbuf_amp`` is a listed cell in ``spice/botbuf_amp.spice``. The bias block brings
       nr, ng and sn out as ports, the amplifier's layout labels them, and the benches read
       ``xdut.xamp.nr`` in the schematic and in the extraction alike. The noise breakdown
       finds the OTA's and the DAC's devices in the flat extraction by their nets
       (``xota_d1``, ``xtrim_pg``).
     - every row of ``signoff/botbuf.toml`` on the extracted amplifier; the noise
       measurement's tests of a flat amplifier
   * - L2
     - The top cell and the wires on out, inn and tap were never extracted, inn is the
       10 kohm node that Cf is sized against, and ``botbuf_fb`` carried ideal wire capacitors.
     - The amplifier and the divider join by abutment, so every wire lies inside one of the
       two extracted cells, and inn is one straight met2 wire of 7 um between the pads. No
       drawn block keeps an estimated wire capacitor. The macro's configuration runs DRC,
       LVS, the lef check and one row on the macro's own extraction.
     - LVS of ``botbuf``, ``botbuf_amp`` and ``botbuf_fb``; rows phase_margin_* and
       macro_gain_error; fault trim_vbp_unwired
   * - L3
     - A decoder netlist written from the routed database differs from the one that Yosys
       alone writes, so the regeneration check would fail, and the floorplan was sized for
       the stock grid's met4 and met5 straps.
     - As T4. ``make mode`` reruns the flow only when its sources change.
     - the regeneration check in ``.ci/run``; LVS of the amplifier
   * - L4
     - The bias reference's mirror was drawn in 4 um fingers against 8 um load fingers, a
       different model bin, so a load unit copied about 0.9 of the core's current, and the
       ratio moved with the corner.
     - The mirror is one 8/1 finger a side, drawn D A B D, the finger of every load unit on
       vbp, and the source resistor is recentred from 19.8 to 21.6 um so that a load unit
       carries 10.06 uA at tt.
     - row unit_current (6.69 to 14.65 uA over tt, ss_cold and ff_hot)
   * - L5
     - ``doc/model_records.txt`` was written before the trim DAC was in the buffer.
     - ``make records`` was run again on the drawn blocks, and the file names its commit.
     - ``doc/model_records.txt``
   * - L6
     - The macro as first drawn was 36,067 um2 against its 30,000 um2 budget. The OTA and the
       3 by 4 bank side by side made the upper row 240 um wide, and the trim DAC (64.7 um
       tall) and the decoder with its channel set a lower row that no placement of the
       blocks as drawn could shorten (``doc/records/macro_area.txt``).
     - The bank keeps its nine units in three rows of three with Cc1 on the diagonal and gives
       up the three dummy sites, which T6 allows because the bank needs no matching beyond
       its -15% to +20% rows. The trim DAC lays its bars in two columns under the array
       (156.0 x 44.2 um). The decoder is routed on a 25.76 x 16.32 um die under the divider,
       and its outputs drop straight to the DAC. The macro is 216.41 x 133.13 um, 28,812 um2.
     - goal botbuf.area_um2 of ``signoff/botbuf_macro.toml``; rows cc_fast and cc_quiet of
       the bank and full_scale_current of the DAC; faults cc1_one_unit,
       bank_unit_on_wrong_rail and trim_sign_swapped, which follow the new blocks

