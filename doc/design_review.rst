Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding below was worked as a concrete case and
fixed in the plan; the table says where the fix sits in the circuit and which row,
bench or run covers it. Rows are those of ``signoff/nentsd.limits.toml`` (locked) and
``signoff/nentsd.toml`` (the project's own). A second reading of the plan added the
cases marked S1-S3; they were checked by simulation of the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - A threshold of Iref times an absolute resistor against a pure PTAT voltage moves
       the trip about 6 C per 1 % of sheet resistance (55 C at res low, above 200 C at res high).
     - serious
     - Thresholds stand on the VBE of Q3 in ``otp_cmp``; VP is Ip on Rp, a ratio of R1 units.
     - trip, derate_onset_min/max at slow and fast
   * - R1
     - Derating by a differential pair grows at most e-fold per n VT: 2 % at 58 C or
       76-83 % left at 120 C.
     - serious
     - ``derate`` is a one-quadrant V-to-I: an OTA and follower put VP on Rdeg, whose other
       end is a buffered VON.
     - derate_onset_min/max, derate_120, sink_flat
   * - R2
     - Hysteresis current returning through Ron and Q3 gives a step of 157 mV or more and
       moves VON at every trip.
     - serious
     - Ih is steered between the top of Rth and the VON tap, so Q3 and Ron carry Ix + Ih
       in both states.
     - hysteresis, edges_rising/falling, derate_onset rows
   * - R3
     - Derated SET falls to 0.08-0.12 V and leaves a mirror output there in triode.
     - minor
     - Iex is injected at the set chain's PMOS diode (``sink`` port ISUB), near VDD - VSG.
     - derate_120
   * - R4
     - Output gate headroom at slow, 1.62 V, -40 C, LED at 1.0 V: gate 0.13 V below VDD.
     - serious
     - Output device W/L about 8000, VSET 0.15 V, sense 15 / 75 ohm.
     - sink_corners, sink_flat at slow, both ranges
   * - R5
     - An lvt PMOS input pair of the error amplifier has no drain headroom when hot.
     - serious
     - Standard pfet_01v8 input pair in ``err_amp``.
     - derate_120, error_loop_pm at 110 C, sink rows
   * - R6
     - IREF open: the error amplifier regulates FB to its offset and the LED glows.
     - minor
     - IREF-present detector in ``sink`` holds shutdown below about 5 uA.
     - iref_off
   * - R7
     - Restart after shutdown and range change unobserved: overshoot nobody sees.
     - minor
     - GATE is pulled low in shutdown so the amplifier does not wind up; benches restart and range.
     - restart_overshoot, range_overshoot_up/down, range_settle_up/down
   * - R8
     - A failed operating point replays power-up and loses the comparator state.
     - minor
     - Every deck sets ``optran 0 0 0 100n 10u 0`` and prints ``otp_start``.
     - every bench's run.log
   * - R9
     - 10 ohm of LED source resistance puts the pin below 1.0 V at 10 mA.
     - minor
     - The benches drive the LED pin through 1 ohm.
     - sink_corners at slow
   * - R10
     - Clamp input pair: area, common mode and the pole at VB.
     - minor
     - NMOS pair, W/L >= 50, about 200 um2 a side.
     - clamp_loop_pm, trip_mismatch
   * - R11
     - Trip budget terms: VBE3 moves with the res corner; a thin R1 and small PTAT copies
       widen the spread.
     - minor
     - R1 of three 1.7 um wide units (1200 um2); large PTAT copies.
     - trip, trip_mismatch, trip_spread
   * - R12
     - Quiescent sum after the fixes reaches 78 uA.
     - minor
     - Rebudgeted with 4 uA PTAT branches and a scaled set chain.
     - iq
   * - R13
     - A derating mirror at twice its ratio deepens derating, which every row accepts.
     - minor
     - The planted fault halves the mirror instead (not built yet).
     - pending: faults
   * - R14
     - Slopes and delta-VBE in the plan were rough.
     - minor
     - Numbers taken from the kit's models by simulation; the model will be fitted around the trip.
     - pending: model_trip
   * - S1
     - With the OTP input to the gate pull-downs missing, every otp and derate row still
       passes while the LED carries mA after the trip.
     - serious
     - Row on the LED current wherever OTP is high, both ranges, every corner; restart also
       requires the current off before release and at its value after it.
     - shutdown_off, restart_off, restart_final
   * - S2
     - A PTAT core stuck in a low state passes a settling figure taken against its own final value.
     - serious
     - The start-up figure is taken against the DC solution at the same supply and temperature.
     - ptat_startup, startup_final
   * - S3
     - Neither feedback loop of ``derate`` has a stability check.
     - serious
     - Both loops probed in the whole circuit just above the onset and just below the trip.
     - derate_buffer_pm, derate_follower_pm
