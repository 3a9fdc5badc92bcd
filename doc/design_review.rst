Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They were given the
requirements and the plan, worked concrete cases through it and reported only faults they could
show. The table keeps each fault with its failing case, its severity, the fix and what covers it
now. A cover marked pending is listed in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 50 uA split into four taps sinking 12.5 uA per side gives a DAC full scale of 0.25 V
       instead of 0.5 V. At +125 mV in, the loop saturates near a mean of 0.5, and sinking-only
       cells pull OTA1's input common mode down by I_D/2 R_in.
     - high
     - I_D = 0.5 V / R_in steered between the sides, with matched PMOS sources returning I_D/2
       to each side.
     - ``test_dac_full_scale`` (I_D R_in = 0.5 V); dac bench figures ``fs_err_pct`` and
       ``cm_err_pct``; loop rows dc_typical and dc_corners.
   * - 2
     - The compensation path tracks 1/R while the integrators track 1/(RC). Untrimmed, RC at
       0.81 of nominal (ff_hot) drops the SQNR to about 44 dB.
     - high
     - cap_cmim banks on C1 and C2 set by rctrim[2:0], and a trim search on the first
       integrator's ramp in the loop bench.
     - ``test_trimmed_loop`` at RC factors 0.81, 1.0 and 1.21; ``test_untrimmed_fast_corner_fails``;
       the trim code printed by the loop and model benches at each corner; row sndr on the model,
       whose trim deck ramps both integrators, at every corner.
   * - 3
     - OTA outputs at VDD/2 (0.54 V at ss_cold) leave the next NMOS pair's tail under 0.1 V, and a
       PMOS pair without gate drive.
     - medium
     - One common mode, vcm at about 0.55 VDD, feeds every CMFB reference and every NMOS input
       pair (OTA1, OTA2, preamplifier).
     - ota1 and ota2 benches print ``tail_mv`` for the next stage's tail at every corner.
   * - 4
     - A wake-up read as the first settled 32-sample window can push the 128-cycle DC window past
       the end of a 1.6 us record, and a partial window would be judged.
     - high
     - Wake-up is the release of the integrator resets (ready). The DC window is the 128 cycles
       from the first rising clock edge after ready, and the post script fails when the window or
       the wake check does not fit.
     - ``test_window_past_record_end_fails``, ``test_unsettled_stream_fails``.
   * - 5
     - iref sinks 10 uA in power-down, ten times the 1 uA row, and a bench counting VDD alone hides
       it.
     - high
     - A series switch opens the iref path in power-down. The pd bench counts the iref pin with
       VDD and feeds iref from a PMOS mirror that cannot rise above VDD.
     - pd bench, row pd_current.
   * - 6
     - A bias bench starting from all nodes at zero does not model the power-down state (PMOS
       gates at VDD, NMOS gates at VSS), the zero-current state that needs the start-up.
     - medium
     - The bias bench starts from the power-down state at every corner and keeps the all-zero
       start as a second figure. A planted fault removes the start-up device.
     - bias bench, row bias_startup; fault ``bias_no_startup``.
   * - 7
     - With the clock held, each TSPC flip-flop leaves one node held only by off devices. It drifts
       to mid-rail within about 0.2 ms and the next gate draws microamperes.
     - high
     - The clock buffer holds ck low in power-down, and every dynamic node of the flip-flops and
       switch drivers is pulled to a rail by pd.
     - pd bench reports the larger of the settled transient and the operating point with pd
       high.
   * - 8
     - About 1500 MOS with a 100-cell sequencer at 200 points a period takes 13 minutes a corner,
       and a 10 ps TSTEP about 50 minutes.
     - medium
     - The sequencer has at most 40 cells, TMAX is 50 ps, and the loop's CPU time is measured.
     - loop bench figure ``cpu_s`` at each corner, in the README's results.
   * - 9
     - 210 uV of quantization noise, 100 uV thermal and 20 uV of jitter with 1.5 dB of RC spread
       give 56.3 dB, under the 56.5 dB corner target, and a model without thermal noise would not
       see it.
     - low
     - An 85 uV thermal budget, and the model adds the .noise estimate as a seeded input sequence.
     - noise bench and the project's row noise_estimate, missed at every corner (about 170 uV, an
       upper bound with the clock stopped, listed in ``signoff/pending``); row sndr on the model
       with the whole estimate added, at every corner.
   * - 10
     - Eight codes give seven steps, so -25 % to +25 % needs 7.1 % linear or 7.6 % geometric steps,
       not 7 % or less.
     - low
     - The banks span 0.81 to 1.24 of nominal C in steps of about 6.2 %. A base and three binary
       bits fit the geometric steps by least squares, and the gains stay within 0.97 to 1.03.
     - ``test_trim_bank_span``, ``test_trimmed_loop``.
   * - 11
     - A 45 to 55 % duty and up to 250 ps of clock-to-output spread the excess loop delay over 0.45
       to 0.6 of a period, while the taps are computed for 0.5.
     - low
     - The coefficient program reports the SQNR at both ends. The model takes the delay measured
       at its corner.
     - ``test_excess_loop_delay`` (loss under 1 dB at 0.45 and 0.60); the model bench takes the
       comparator delay and clock-to-q measured at its corner, row sndr.

Second review
-------------

Findings 12 to 16 come from a second review, which read the whole plan with the first cut's
netlists and notes and worked cases through the drawn core, the model and the sequencer's checks.
Cases 17 and 18 were found by reading the plan and the specification against the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The integrator resets are released 375 ns after pd falls, but the DAC reference comes
       within 10 % of its current only after 370 to 390 ns and within 1 % after 520 to 580 ns,
       so the loop starts with its DAC low.
     - medium
     - The reference mirror powers up faster, so that the main and compensation DAC currents
       settle within 1 % before the release at every corner.
     - dacref bench, row dac_reference_settling (at most 375 ns) at every corner; row wake.
   * - 13
     - Extraction keeps every drawn device, so a finger-by-finger return array and a split sink
       array grow the loop from about 850 MOS and push its CPU time up.
     - medium
     - Each side of each tap's return is drawn as one multi-finger device in common-centroid
       order, and the loop's CPU time is measured with the core extracted before the layout is
       frozen. Magic still extracts the 25 fingers of a return as 25 devices, 389 in the core.
     - loop bench figure ``cpu_s`` with the core extracted, at each corner.
   * - 14
     - Inside the core the taps share sp and sn, so a per-tap ammeter is gone and the old
       pattern gave two equations for four tap weights.
     - medium
     - The dac bench's pattern ends with a walking one, so that each of the four following
       periods carries one tap's weight, and a unit's random sigma comes from 30 mismatch
       samples at tt. The second integrator's ramp in the trim deck comes with the model.
     - dac bench figures ``weight1`` to ``weight4``, which the model bench reads; row
       dac_tap_mismatch; the trim deck's second ramp (``rate2``), read by the model bench, and
       fault ``integ2_resistor_slip`` (fails sndr).
   * - 15
     - A unit wired to the wrong tap stays in the full-scale sum, and a DC current on a
       capacitance-only extraction equals the schematic's, so the drawn core's row sees neither
       the layout nor its fault.
     - medium
     - The layout fault is caught by LVS, and the rows on clock-to-q and tap settling are judged
       on the extracted core.
     - fault ``firdac_unit_next_tail`` (fails lvs); rows dac_clock_to_q and dac_settling in
       ``signoff/firdac.toml``.
   * - 16
     - Five units a tap cannot be centred on two rows of ten, so every tap's centroid is off by
       at least a tenth of a pitch.
     - low
     - Three rows of seven with the centre slot a dummy, inside a ring of dummies. Each tap's
       five slots sum to zero in both directions. Rotations and mirror images of one tap cannot
       tile the grid, so two taps were found by a search of the centred sets.
     - an assertion in ``layout/firdac.py`` before it draws; LVS; the layout plot.
   * - 17
     - vcm is high impedance and is low in power-down. With 20 pF on vcm outside and a 15 kOhm
       divider, the driver's common mode settles in about 0.9 us and wake-up is missed.
     - medium
     - The port table limits the load on vcm to 2 pF and the driver's common-mode settling to a
       10 ns time constant, and the loop bench drives the inputs through both.
     - loop bench (driver model), row wake.
   * - 18
     - VDD rising with pd held low leaves the sequencer's flops in states set by mismatch. In
       three of eight mismatch samples at tt ready rose within 105 ns, before the bias had
       settled, and a flop that comes up with done set keeps ready high.
     - medium
     - A power-on clear joins pd at the sequencer's reset. It covers supply ramps up to about
       300 ns, so the port table still asks for pd high while a slower supply comes up.
     - powerup bench, rows power_up_pd_low (every corner) and power_up_pd_low_mismatch (eight
       samples at tt).

Third review
------------

Findings 19 to 27 come from a review of the first release as built (netlists, benches, notes,
the model, a clean-clone run and the whole macro converting a sine on transistors) and of the
plan for the second release. The rows below are those of the drawn DAC and its reference.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - .noise of integrator 1 at tt gives 169.5 uV in band against the 85 uV budget, 151 uV of
       it from the DAC reference mirror, and iref's own noise is left out. Every sink hangs on
       vndac, so this noise is one relative error of the whole DAC.
     - high
     - The sinks' gate line filtered by a series resistance into about 20 pF, quieter returns,
       and an iref noise limit in the datasheet.
     - The line is built: 50 kOhm into 30 pF of MIM, a 106 kHz corner, the bypass open in
       conversion (``doc/notes/dac-line-filter.md``). Row noise_estimate, still missed at every
       corner (112.6, 112.7 and 111.3 uV at tt, ss_cold and ff_hot, clean-clone run of commit
       3d07dad), pending; row dac_line_leakage (0.026, 0.009 and 0.162 %, same run).
   * - 22
     - If the filter's bypass opens when the boost ends, the line is still short of its final
       value and settles with the filter's time constant, enough to add one count to dc_err.
     - high
     - The bypass opens after the line has settled to 0.1 % through the diode, timed by the
       sequencer before the release, and dacref judges against the true final value.
     - The sequencer's bypass output falls on gated-clock edge 256 (seq bench, row seq_bench),
       after the dc window; row dac_reference_settling, judged with the bypass closed against the
       operating point with pd low (280, 343 and 281 ns at tt, ss_cold and ff_hot, clean-clone run of
       commit 3d07dad); row dac_reference_step at the opening (0.008, 0.089 and 0.094 %, same run).
   * - 23
     - The boost timer resets through its rppd, so a pd pulse of 30 to 150 ns leaves it high and
       the emptied line recharges with the filter's time constant, about 10 us.
     - high
     - pd clears the timer at once. dacref adds a 100 ns pd pulse after the DAC has settled.
     - Row dac_reference_pulse (278, 334 and 281 ns, clean-clone run of commit 3d07dad); the seq
       bench's pd pulses raise bypass at once.
   * - 24
     - The PMOS copy's error follows vpdac - vndac at about 6 %/V, so lower sink gm/I and
       stronger returns take dac_full_scale to about -3.2 % at ss_cold.
     - high
     - Cascode the PMOS diode and copy before either overdrive moves.
     - The copy path is self-cascoded (a second leg into a self-cascoded PMOS diode and its
       copy), which follows the diode within 0.5 % down to 0.25 V of drain at every corner. Row
       dac_full_scale at every corner (0.01, 1.84 and 1.65 %, dac bench on the extracted core).
   * - 27
     - The whole macro on transistors converting a sine falls 7 to 11 dB under the model with the
       same figures, its second harmonic at -52 to -55 dBc. gp is two stages after q and gn one,
       so a tap crosses over later turning towards sn than towards sp, and the model has no
       dynamic DAC error.
     - high
     - Matched complementary switch drive, settling within 500 ps, the filtered gate line, the
       crossover skew measured and applied in the model, a dynamic-error bench on a recorded
       bitstream, and the loop's spectrum on transistors beside the model.
     - dac bench figures ``crossover_ps``, ``crossover_skew_ps``, ``gp_rise_ps``,
       ``gn_rise_ps`` and ``charge_skew_ps``; row dac_crossover (1.2 to 3.4 ps with the
       one-stage drive and shielded gate jumpers, missed at ss_cold only, pending; 31.5 to
       43.5 ps before); the dynerr bench and row dac_dynamic_error (met); the model's ``+skew_ps``, which the model bench takes from the dac
       deck at its corner, and ``test_model_crossover_skew_gives_an_even_harmonic``;
       ``make spectrum`` (``doc/loop-spectrum.md``, before and after the drive's mend).

Fourth review
-------------

Findings 28 to 31 come from reading the drawn core's first measurements, and 34 and 35 from a
review of the amendments that followed, which worked their numbers at the corners. The rows below
are those of the drawn core, then 32, 33 and 36, those of the filtered reference line, and 37,
which reads three datasheet rows against runs under conditions their benches do not hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The sinks' gates leak about 5 nA at ff_hot, so a filter resistance near 400 kOhm moves
       the full scale by about 1 %, and a boost that ends with the diode node 14 mV high leaves
       an error that decays with the filter's R C once the bypass opens.
     - high
     - R, C and the vndac diode chosen together (at most 0.25 % of full scale from leakage at
       ff_hot, corner near 100 kHz), the top finger shrunk as the bottom finger grows, and the
       bypass timed by the sequencer.
     - Row dac_line_leakage, read from the operating points with the bypass open and closed
       (0.026, 0.009 and 0.162 %, clean-clone run of commit 3d07dad): the sinks leak about 5 nA at
       ff_hot, so 50 kOhm and 30 pF; rows
       dac_full_scale and dac_reference_settling at every corner. The larger bottom finger is
       tried in ``doc/notes/firdac-crossover.md`` (section Sink unit).
   * - 29
     - Complementary flops brought the schematic's crossover difference under 1 ps but left
       14.6 to 27.5 ps extracted, because the twin's nodes carried 40 to 90 % more wiring, and
       their load took clock to q past 250 ps at ss_cold.
     - high
     - Both switch gates launched by one clocked stage through matched pull-ups, drawn as mirror
       images with one clock entry, and the q stage sized for the added load.
     - dac bench figures ``gp_rise_ps`` and ``gn_rise_ps`` (within 0.1 ps of each other at
       tt, ss_cold and ff_hot, extracted, with the gate jumpers shielded); row dac_clock_to_q,
       met (145, 225 and 100 ps); row dac_crossover, met at tt and ff_hot (1.5 and 1.2 ps) and
       missed at ss_cold (3.4 ps; pending, ``doc/notes/firdac-crossover.md``, attempt 6).
   * - 30
     - A single tap settles to 1 % in 305 ps on the reworked schematic and 1001 ps extracted at
       tt, because the tail net that joins a tap's five units to its switch pair carries the
       array's wiring.
     - high
     - A local tail node, by a switch pair at each unit or one cascode a tap in place of the
       units' top fingers.
     - Row dac_settling, missed (pending, 1075, 1309 and 626 ps). Both local-tail cells were
       drawn, passed DRC and LVS and settled more slowly extracted, the cascode on its own
       drain capacitance and the unit switch pairs on the coupling within the gate pairs, so
       neither was kept (``doc/notes/dac_cell.md``). A copy of the dac bench with vndac held
       still settled in 1213 ps at ss_cold, so the tail's wiring sets most of it
       (``doc/notes/firdac-crossover.md``, attempt 6).
   * - 31
     - The model with the crossover difference applied per transition needs about 80 ps for the
       -53 dBc second harmonic seen on transistors, not 10 to 20 ps, so the difference explains
       only part of the loop's loss.
     - medium
     - None to the mends. dac_dynamic_error measures the whole, and the loop's spectrum after
       the mends decides.
     - The dynerr bench and row dac_dynamic_error (met: -77.4, -70.2 and -86.2 dBc,
       ``doc/notes/dynamic-error.md``); the spectrum table after the mend of the switch drive
       in ``doc/loop-spectrum.md``; row sndr on the model with the dac deck's
       ``crossover_skew_ps`` at its corner (56.6, 56.7 and 57.3 dB).
   * - 34
     - Under a switch with VDD on its gate the source sits near 0.43 V at ss_cold, so a cascode
       stacked under the switches leaves the units' drains near 0.33 V, where they lose 0.8 to
       1.2 % against the 0.33 % left of dac_full_scale.
     - high
     - A switch pair at each unit, or the tap's cascode in place of the units' top fingers, so
       that no device is stacked; headroom counted from the switch's gate-source voltage.
     - Row dac_full_scale at ss_cold on the extracted core (1.71 %, met). The tap cascode read
       1.73 % there and the unit switch pairs 1.97 % (``doc/notes/dac_cell.md``).
   * - 35
     - A cross-coupled pair at the switches leaves the crossover at each gate's own rising
       delay, wiring included, and an NMOS pair pulls the crossing to mid-rail and starves the
       tail.
     - high
     - One clocked stage drives both gates through matched pull-ups with a high crossing,
       mirrored layout, and the dac bench times the rising edges at the switches.
     - dac bench figures ``gp_rise_ps``, ``gn_rise_ps``, ``gate_skew_ps`` and
       ``charge_skew_ps`` (``test_dac_bench.py`` on ideal waveforms). With the gates matched,
       the charge deficit towards sn stayed 26 to 34 ps larger; the extracted netlist traced it
       to the gn jumper running one track nearer the tails than gp's, and VSS shields about
       the jumpers brought it to 2.6 to 9.8 ps (``doc/notes/firdac-crossover.md``, attempt 6).
   * - 32
     - With the bypass closed the line settles through the vndac diode with a time constant of
       140 to 200 ns at 20 pF, the copy's source switch kicks it by about 20 % of the DAC current
       when the boost ends, and a bypass opening at cycle 40 leaves 1.2 to 1.4 % to decay with
       the filter's R C.
     - high
     - The bypass stays closed through the release and the dc window and opens at a later
       count; the copy's kick removed; the boost lasts until the line is within 1 %.
     - The copy path carries 100 uA into a 40-unit diode (time constant near 60 ns); the line's
       boost is four copy units into four diode units, switched at their gates, with a channel
       on vnd for the rest of the kick; the boost lasts about 290 ns. Rows
       dac_reference_settling (280, 343 and 281 ns at tt, ss_cold and ff_hot) and
       dac_reference_pulse (278, 334 and 281 ns), clean-clone run of commit 3d07dad; the seq bench's
       check of bypass.
   * - 33
     - About 69 uV of the mirror's 151 uV lies below 200 kHz, where a 100 kHz pole removes
       little, so the filter alone leaves noise_estimate near 90 to 102 uV.
     - medium
     - More gate area or fewer stages in the mirror; the noise deck carries R and C with the
       bypass open.
     - The noise deck lists the line's rppd and every new device, with the bypass open; the
       copy path's PMOS units sit in moderate inversion and the vnd diode has five times the
       units. The mirror's part fell from 151.5 to 83.3 uV at tt (clean-clone run of commit
       3d07dad); an own run with an earlier sizing of the copy path put 46 uV of its 82.9 uV in
       the filter's own resistance. Row noise_estimate still missed (112.6 uV at tt), pending.
   * - 36
     - A bypass switch fast enough at ss_cold injects about 0.45 % of full scale into the line
       at ff_hot when it opens.
     - medium
     - The switch sized for ss_cold and its charge cancelled: dummies and a slow turn-off
       towards the diode side.
     - 40u switch with a slow gate fall and a 23.5u dummy on the line whose gate rises after
       it; without the dummy the opening moved the full scale by -0.7, -0.9 and -1.1 % at
       ss_cold, tt and ff_hot (``doc/notes/dac-line-filter.md``). Row dac_reference_step at
       every corner (0.008, 0.089 and 0.094 %, clean-clone run of commit 3d07dad).
   * - 37
     - The DC, main DAC full-scale and bypass-opening rows hold under fewer conditions than the
       datasheet says.
     - medium
     - Each row names its window or load, and the text beneath states the weaker case.
     - Datasheet and README text, no bench.
