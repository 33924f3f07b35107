Design review
=============

The plan was reviewed twice by reading and hand calculation before any simulation, a third time
after the first cut was built, with two trial simulations beside it, and a fourth time after the built
design's sign-off, with trial operating points of the bias generator, and a fifth time after the
conversion logic off the ring rate had landed, with review cases run against its ports. One table holds the faults that
the model, the self-checking logic bench and the routed logic showed when they were built; no separate
review read them. Each finding is kept here with its fix and the test or run that covers it.
A case that is not covered yet stands in ``signoff/pending`` under the key given in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A cascoded PMOS copy of an uncascoded core or converter PMOS inherits the loop's correction for
       channel-length modulation as an error of about 1/VA per volt, near 30 dB of supply rejection.
     - high
     - Plain copies of the same L and current density, draining into the rings' ground-referenced
       diodes.
     - psrr bench (rows psrr_ptat_dc, psrr_flat_dc) at every corner and both temperature ends; supply
       bench (supply_shift)
   * - 2
     - Prescaled synchronous counters in two ring domains at 60 MHz take 23 uW to 40 uW, so the 60 uW
       total fails.
     - high
     - Rings near 50 MHz, ripple counters read after the stop, one or two flip-flops a ring domain at the
       ring rate.
     - power bench (power_analog); routed power report (power_logic, missed and pending:
       ``tsense:spec:power_logic``, note "The counters take more than the power row allows")
   * - 3
     - The routed power report would take its clocks from the 7.5 ns timing constraints and the slow and
       fast libraries only.
     - high
     - A separate power pass at typ_1p20V_25C with the ring clocks at their typical frequencies from a
       named transistor run and activity from the RTL bench.
     - flow bench (``python3 -m tsense.flow_report``), whose power pass prints the library, the
       frequencies and their source (power_logic)
   * - 4
     - With the core's compensation the converter loop (gain VBE/(n VT), 13 to 27) crosses near 10 MHz
       with 35 to 40 degrees of phase margin.
     - high
     - OTA2 compensated for its own loop, with the capacitance on r2_top counted.
     - stability bench (stability_converter) at every corner and both temperature ends
   * - 5
     - pg_ctat had no start-up path and slewed at 0.02 V/us to 0.05 V/us, so the currents settled after
       25 us to 30 us.
     - high
     - The start-up pulls both gate lines and releases on the same core-current condition.
     - startup bench (startup) at every corner and both temperature ends. The transient aborts in an
       npn13G2 while the rings oscillate, so the own row startup_diode_load stands in with the rings'
       input diodes as the load; both stay pending
   * - 6
     - A copy's gate filter large enough to hold VSG at 10 MHz would also be the loop's dominant pole.
     - medium
     - The copies' gates are fed through rhigh into large cap_cmim returned to vdd, RC at most 1.5 us,
       while the OTA outputs keep small capacitors.
     - psrr bench (psrr_ptat_10mhz, psrr_flat_10mhz); stability and startup benches
   * - 7
     - gamma of 0.1 suits a VBE slope of -1.8 mV/K, but npn13G2 at 2 uA has about -1.2 mV/K, so X is
       not proportional to absolute temperature and every budget was 16% loose.
     - medium
     - gamma near 0.16 from the kit's VBE slope, budgets restated against 0.23%/K.
     - supply bench (supply_shift); model rows error_trimmed and error_untrimmed
   * - 8
     - A window of 0 or 1 lets the enable slip between two PTAT edges, and a stopped ring hangs the
       conversion.
     - medium
     - Windows below 2 count as 2, the enable is a request held until acknowledged, and a clk-domain
       counter ends an overrun with timeout.
     - self-checking logic bench (logic_bench) with windows 0, 1, 2 and stopped and late ring clocks;
       Icarus smoke bench (tests/test_ctrl.py)
   * - 9
     - reading_typical cannot fail if the typical trim comes from the same whole-circuit runs.
     - medium
     - The typical trim is made by the model from block benches at the typical corner
       (``python3 -m tsense.trim``).
     - conversion bench (reading_typical); model_agreement
   * - 10
     - The CPU budget summed to about 240 core-minutes with the planted faults.
     - medium
     - A budget of 150 core-minutes with the faults, circuit faults aimed at short benches, each bench
       timed at the fast corner first.
     - the CI run, with core-minutes per bench in the datasheet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A model that takes one ring for both frequencies puts the same mismatch in numerator and
       denominator, so ring mismatch cancels and error_trimmed passes without it.
     - high
     - Each seeded model sample characterises two separately drawn ring instances, one for f_P and one
       for f_F, and a model test shows that unequal rings change X.
     - model bench (error_trimmed with 5 samples at every corner); model test
       ``test_unequal_rings_move_the_ratio_their_way``
   * - 2
     - The rings move as 1/VDD, so a PTAT ring that just meets 33 MHz at slow, -20 C, 1.08 V runs near
       27 MHz at 1.32 V.
     - high
     - f_P at slow, -20 C, 1.08 V of at least 37 MHz, and a row on the lowest PTAT frequency over the
       whole supply range.
     - supply bench, own row ptat_frequency_supply (figure supply.ptat_min_mhz, at least 30 MHz) at
       every corner and both temperature ends
   * - 3
     - After a timeout the flat domain kept its request, so the next start could return a few counts of
       an expired window as a valid result.
     - high
     - On timeout both ring domains and their handshakes are cleared asynchronously and released for
       the next accepted start.
     - Icarus smoke bench cases that stop and restart each ring clock and convert again
       (tests/test_ctrl.py)
   * - 4
     - No planned run measured supply rejection on the extracted layout, which is where the
       specification binds it.
     - high
     - The psrr bench runs with the extracted core, converter and start-up in place of their
       schematics, with the mirror bank and ring loads attached.
     - psrr bench, which simulates the extracted core, converter and start-up through the layout keys
       of the models configuration

Third review: the first cut and the ring revision
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Per-stage starving left every node swinging rail to rail, so the delay kept a VDD term that
       differs with the current: f(2.5 uA)/f(1.5 uA) moved 4.2% from 1.08 V to 1.32 V and the reading
       moved up to 8.3 C.
     - high
     - Current-fed rings: five plain inverters on a rail that the copy feeds, and a level-restoring
       buffer.
     - ring block bench (ratio movement at both supply ends, every corner); supply bench
       (supply_shift)
   * - 2
     - A 10 mV threshold shift in one minimum starving device moved f by 1.3%, and one mismatch sample
       read 13.0 C of supply shift.
     - high
     - No starving devices. Inverter gates of 0.5 um2 each, and the long matched copies in the mirror
       bank set the currents.
     - supply_shift_mismatch (5 samples); the model's seeded samples with two ring instances
       (error_trimmed)
   * - 3
     - Zero-volt probe sources inside dvbe_core and vbe_converter would fail LVS once drawn.
     - high
     - pg_core and pg_drive are ports of their own. tsense_bias joins each pair, and the stability
       bench opens them through tsense_bias_open.
     - stability bench on the extracted core and converter; their LVS in the block configurations
   * - 4
     - The start-up transient with the rings present aborted with a NaN in the rings' compiled MOS
       models.
     - high
     - The per-stage starved stages are gone. The start-up bench runs with the current-fed rings
       oscillating.
     - startup bench at every corner and both temperature ends
   * - 5
     - The start-up reference ran from the operating point, where the rings sit at their balanced
       midpoint and draw a current the running circuit never draws.
     - high
     - The reference run has the rings oscillating. The whole-circuit, psrr and block benches start
       the rails near their running level for the same reason.
     - startup bench
   * - 6
     - A copy's gate-drain overlap and drain junction pass about 0.5 uA per volt of supply at 10 MHz,
       which leaves 20 dB to 22 dB at the ring behind a 1 pF rail.
     - high
     - A pi filter on each copy's drain (2 pF, 10u of rhigh, the rail's 3 pF), with the named currents
       metered where they leave it.
     - psrr bench (psrr_ptat_10mhz, psrr_flat_10mhz) at every corner, on the extracted core,
       converter and start-up
   * - 7
     - k falls with temperature, so a trim quadratic in X leaves 0.2 C to 0.7 C of residual at typical
       and more at a corner whose k differs.
     - high
     - T = a + b g(X) with g a cubic in ln X fitted to the model's X(T) at typical, and only a and b
       trimmed.
     - ``make trim`` and the model bench print the fit residual; reading_typical; error_trimmed on the
       model
   * - 8
     - The copies' gate filters, not the loops, set the start-up settling at slow, -20 C.
     - high
     - The PTAT gate filter resistor is cut from 77u to 26u of rhigh, which the π filters on the
       drains allow. The start-up bench reports the 1% times of both currents and both filtered gate
       lines.
     - startup bench at slow, -20 C, 1.08 V
   * - 9
     - The trial PTAT ring ran at 29.9 MHz at slow, -20 C.
     - medium
     - Stage load cut to two 0.5 um2 gates, one dummy buffer input and 0.6 fF of wire.
     - own row ptat_frequency_supply at every corner and both temperature ends; resolution_frequency
       and resolution_lsb on the model
   * - 10
     - With current-fed rings the bias currents are the main supply term, and i_ptat's DC rejection
       was 29.6 dB.
     - high
     - Copy drains lifted by a smaller pi-filter drop so that both currents move alike. The core's own
       movement with VDD limits the DC rejection to 31.5 dB (i_ptat) and 33.6 dB (i_flat) at the worst
       corner points (note "DC rejection of the bias currents with current-fed rings").
     - psrr bench with the rings running (``tsense:spec:psrr_ptat_dc``, ``tsense:spec:psrr_flat_dc``);
       supply_shift
   * - 11
     - CPU: a start-up run that reaches its end costs 7 to 9 core-minutes, and the plan reached about
       230 core-minutes.
     - medium
     - Whole-circuit benches at reltol 1e-3 with a 100 ps step (``make tolerance``), a short start-up
       reference run, rails started near their running level.
     - core-minutes per bench in the datasheet, from the CI run

Found while building the model and the routed logic
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The model's bias frame started both rails at 0.5 V. At typical, 100 C the flat rail runs near
       0.47 V, so i_flat read 0.7% high over the first 1.5 us and the model read 2.3 C below the
       transistors.
     - high
     - Each rail and copy drain starts at its running level from an operating point and the ring
       bench (note "The model's bias frame must start with the rails at their running level").
     - model_agreement at every corner
   * - 2
     - A PTAT ring whose first edge came just after the request rose, but soon enough to acknowledge
       before flat count 16, gave a short code with timeout low.
     - high
     - ptat_alive, set by the ring's first edge after the clear, and ptat_late, sampled as the
       request rises, end such a conversion with timeout (note "A PTAT ring that started just after
       the request gave a short count flagged valid").
     - self-checking logic bench (logic_bench), late-ring cases
   * - 3
     - The 16-bit ripple window count and its comparison took 8.19 ns against 7.60 ns at the slow
       library, a setup slack of -0.586 ns.
     - high
     - The upper count bits are sampled on the falling edge of window_count[0] and only
       window_count[0] is read at the ring rate (note "The window comparison missed setup at the slow
       library").
     - flow bench (setup_slack_slow, setup_slack_fast); logic_bench
   * - 4
     - The counters take 77 uW to 80 uW in the routed power report against the 60 uW row, because
       more registers than planned must see every ring edge.
     - high
     - No clock tree on the ring clocks and latch-based gates on three registers that settle once. The
       row stays open (note "The counters take more than the power row allows").
     - flow bench (``tsense:spec:power_logic``, ``tsense:goals:power_total_uw``)


Fourth review: the built design and its three missed rows
---------------------------------------------------------

The landed design was read as built, its CI was rerun on a clean clone, and trial operating points of
the bias generator were run beside it. Rows 5, 7, 9 and 10 concern the conversion logic. Rows 1 to 4, 6
and 8 concern the bias generator, the start-up and their benches, and were built after the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The core pair and the converter driver run plain at the edge of saturation at slow, 1.08 V,
       -20 C (VSD near 0.34 V), so their gds/I is twice a copy's, and every copy takes the loop's
       correction as an error. psrr_ptat_dc read 33.2 dB.
     - high
     - References and copies cascoded alike on one line pcas: lower devices at 64u/8u per I_P, cascodes
       at 16u/2u per I_P. The buffers' loads moved off the PTAT copy gate line onto pcas, because their
       start kicked the copies (note "Cascoded references and copies on one line pcas").
     - psrr bench (psrr_ptat_dc, psrr_flat_dc) at every corner and both temperature ends, with the core,
       converter and start-up extracted; psrr_ac bench (own row cascode_vsd_spread) and its planted
       fault, a cascode gate on the wrong line
   * - 2
     - The released start-up passes 7.4 nA into pg_ptat at fast, 100 C, about 1.5 C of reading at the
       hot end, which a two-point trim does not remove.
     - high
     - The injection sources sit on a node of their own, tied to vss while injecting and lifted to
       0.18 V to 0.31 V by a small copy of I_P once released. The pull is 0.012 nA at fast, 100 C.
     - start-up configuration (released_pull, the largest pull on pg_ptat, pg_ctat and pcas, extracted);
       the datasheet's error budget
   * - 3
     - The psrr bench takes DC 3.5 us after the supply step while i_ptat still drifts, and meters the
       ring's switching current over windows that hold no whole number of periods.
     - medium
     - Each supply end runs from its own running level (rails held and stepped to the ring's level,
       then released). DC is the copy's channel current and the ring's current over whole periods, and
       no figure is printed unless two windows and the two meters agree within 0.01%.
     - psrr bench and its post script (``python3 -m tsense.measure psrr``), with known-answer tests in
       tests/test_measure.py
   * - 4
     - The whole-circuit frame starts both rails at 0.5 V, so at 100 C part of the 5 us window holds
       the flat rail settling.
     - medium
     - The whole-circuit frame holds both rails at a level found by a short prelude and lets them go
       at the start, so the gate lines and the copies' drains start at their running level with them
       (note "The whole-circuit frame starts at its running level").
     - ``make frame-start`` (X against a changed start, at most 0.01%); reading_typical; model_agreement
   * - 5
     - Five registers and three clock gates ran at the ring rate for the handshake, and power_logic read
       76.9 uW.
     - high
     - At the ring rate only each domain's latch-based gate (the kit's integrated gate cell) and its
       counter's first stage, and the flat request register. The request's fall returns to clk
       through a two-register synchroniser, and a PTAT ring that is stopped at the start is found by
       a one-cycle probe count in the clk domain. A third gate cell stops the sequencer's clock while
       the rings count, code stays 0 until done, and clk has no tree. power_logic now meets its row,
       and the power_total_uw goal stays open (note "The counters take more than the power row
       allows").
     - flow bench (power_logic and the power_total_uw goal); logic_bench
   * - 6
     - A pcas diode at lower current density than the cascodes runs the bias generator down to zero
       once the start-up releases.
     - high
     - A long, narrow pcas diode (1u/10u) at about 25 times the cascodes' density, sunk by a copy of the
       tail bias. pcas sits 0.55 V to 0.68 V below vdd, and the start-up pulls it low until the core
       conducts.
     - startup bench at every corner and both temperature ends; psrr_ac bench (cascode_vsd_spread,
       lower devices' VSD 11 mV to 22 mV apart in the schematic); ``make crossings``
   * - 7
     - The power table could not close, and the clk domain's registers were not counted.
     - medium
     - The timer ripples and sequences the set-up, and the flow's power pass gives every group,
       the clk domain's registers included.
     - flow bench (power_logic, power by group in the datasheet)
   * - 8
     - A matched released device on each OTA's diode side cancels the leakage only to the pair's
       mismatch, and a source node on nb_tail would release the start-up early.
     - medium
     - Injection sources on a node of their own, tied to vss by a 2u/1u NMOS on kick and lifted by a
       1u/8u PMOS copy of I_P into a 0.3u/8u NMOS diode once released.
     - start-up configuration (released_pull); startup bench at slow, -20 C
   * - 9
     - A PTAT ring that stops after 80% of the window at fast, 100 C gives a code in the legal range
       with no timeout.
     - medium
     - Each ring marks every 16th counted edge into a clk-domain mailbox, and a tick every 8 clk
       cycles raises timeout when a ring made no mark. A stall of 1.6 us or more is always seen.
     - logic_bench: rings stopped after 80% of the window at the fast rates, 2 us stalls of each ring
       at two rate pairs, and a 200 ns PTAT stall that is not seen
   * - 10
     - The flat count runs on after the request falls until arm falls, so a 16-bit window counter
       wraps near 65,535 and re-arms the request.
     - medium
     - A 17-bit window counter, and the request can rise only before the count's first rollover.
     - logic_bench: windows 65,535 and 65,520 with the flat ring at 120 MHz

Fifth review: the logic off the ring rate, as landed
----------------------------------------------------

The landed logic was read as built (RTL, constraints, the flow's power report and the gate-latch note),
its CI was rerun on a clean clone, and the RTL was run against review cases of its ports alone. Rows 1,
2 and 5 concern the power figures, rows 3 and 4 faults of the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With only the gates, the first stages and the request at the ring rate, the logic read 45.1 uW
       (41.6 uW of it scaling with the ring rates at 66.3 MHz and 63.1 MHz), so the total was 66.1 uW
       against the 60 uW row. The plan had assumed about half the energy per ring edge that the report
       gives.
     - high
     - Rings near 51 MHz at typical, 25 C, with f_P at slow, -20 C at least 33 MHz at both supply ends.
       As built, the cascoded bias generator runs them at 53.4 MHz and 51.9 MHz, and the logic reads
       36.7 uW with the end probe and the window registers of rows 3 and 4 (flow bench on commit
       9ff8825); the total is 56.2 uW.
     - flow bench (power_logic), power bench (power_analog) and the power_total_uw goal;
       resolution_frequency, resolution_lsb and ptat_frequency_supply
   * - 2
     - The power pass sums every internal-power group of an input pin, so the flip-flops' clock-pin
       energy is counted twice: 45.1 uW stock against 33.1 uW with the unconditional group taken out
       of a copy of the library.
     - medium
     - No design change. The row keeps the stock report's figure, and the datasheet says so. The
       once-counted figure is from a check outside the flow on the logic of the time, and was not
       rerun on the logic as it stands.
     - flow bench; the datasheet's power table
   * - 3
     - A PTAT ring that stops for good in about the last 1.6 us of the window ends with done, no
       timeout and a legal code, up to about 0.8% low in a 12,500-cycle window, because the stall
       watch ends with the window.
     - medium
     - Once the request's fall has come through the synchroniser, the PTAT count is held in
       code_held, the PTAT gate opens for one clk cycle, and a count that did not move ends the
       conversion with timeout and code 0 (note "A PTAT ring that stopped near the window's end gave a
       short code flagged valid").
     - logic_bench: ptat_stops_at_90, 95, 97 and 99 at the slow and the fast rate pairs, and
       ptat_stops_at_99 in a 12,500-cycle window at both
   * - 4
     - The timer's overrun compare and the ring-rate window compare read the window pin live, so a
       value written while busy ends the running conversion with timeout.
     - medium
     - window_taken takes the pin at the accepted start, clocked once a conversion through its own
       gate behind the control gate, and every compare reads it (note "The window pin was read live").
     - logic_bench: window_smaller_while_busy, window_larger_while_busy and window_zero_while_busy at
       three rate pairs, start_after_smaller and start_after_larger, window_written_at_start
   * - 5
     - Extracted macro, logic's clock port nets: analog 23.9 uW, total 60.6 uW (commit db87e3b).
     - high
     - Clocks routed apart to pins of their own (note "Clock wiring of the macro took the power past
       its row").
     - power bench; power_total_uw goal
