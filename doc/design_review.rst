Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding below was worked as a concrete case and
fixed in the plan; the table says where the fix sits in the circuit and which row,
bench or run covers it. Rows are those of ``signoff/nentsd.limits.toml`` (locked) and
``signoff/nentsd.toml`` (the project's own). A second reading of the plan added the
cases marked S1-S3; each was run on the whole circuit at the typical corner, and each held for the
plan as written.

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
     - Every deck sets ``optran 0 0 0 2u 20u 0`` (``100n 10u`` in the first cut, see D6) and
       prints ``otp_start``. Note that this setting skips Newton for ``op``: the operating point
       is a 20 us transient from zero (a power-up), so ``.nodeset`` and ``.ic`` do not hold there. DC sweep points still continue
       from the previous point, which keeps the hysteresis. Benches that need a state force it
       through a circuit node (restart) or start from where power-up lands (loop, derate_loop).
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
     - The planted fault halves the mirror instead: I(120) rises from 52.5 % to 73 % (typical).
     - derate_120, model_i120; faults derate_mirror_half, derate_mirror_half_model
   * - R14
     - Slopes and delta-VBE in the plan were rough.
     - minor
     - Numbers taken from the kit's models by simulation; the model bench fits VBE3, the ladder
       and Rdeg over 80-150 C at each corner. Sign-off run of a574ae3: model trip within 0.5 C
       and the 10 mA current within 0.55 % of the whole circuit at every corner.
     - model_trip, model_sink
   * - S1
     - With the OTP input to the gate pull-downs missing, every otp and derate row still
       passes while the LED carries mA after the trip.
     - serious
     - Row on the LED current wherever OTP is high, both ranges, every corner; restart also
       requires the current off before release and at its value after it. Run with the enable
       patched to ignore OTP (typical): onset 90.5 C, I(120) 52.5 %, no rise, and 3.63 mA in the
       LED after the trip, which only shutdown_off fails. That patch is kept as a planted fault.
     - shutdown_off, restart_off, restart_final; fault shutdown_ignores_otp
   * - S2
     - A PTAT core stuck in a low state passes a settling figure taken against its own final value.
     - serious
     - The reference is the state reached at the same supply and temperature with the start-up
       leg held off and the core started from outside; a Newton operating point of the whole
       circuit does not converge, so a 40 us run stands in for the DC solution. With the leg
       patched never to release, the core ends 1.28 % off the reference (typical), which
       startup_final fails; that patch is kept as a planted fault.
     - ptat_startup, startup_final; fault startup_leg_stuck
   * - S3
     - Neither feedback loop of ``derate`` has a stability check.
     - serious
     - Both loops probed in the whole circuit at 95 C and 120 C, every corner, from their
       closed-loop responses (a test current into VON or VP, T = H / (1 - H)).
     - derate_buffer_pm, derate_follower_pm

Review of the first cut
-----------------------

A second reading hunted the first cut (schematic, every locked row met at three corners) for
faults that no row caught, by reading the netlists and with single-corner runs. The findings
D1-D6 and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - IREF arriving 20 us after VDD, or interrupted, at 120 C: with Ix missing the untripped
       threshold falls about 16 C, the comparator trips and holds the LED dark until the die
       cools below the release (first cut: 31 nA instead of 5.24 mA, typical).
     - serious
     - ``sink`` drives OK, which follows IREF-present (DET) down within 0.1 us and up 2-8 us
       later; in ``otp_cmp`` the inverter after the pair is a NAND with OK, so OTP stays low and
       Ih stays at the ladder top until Ix and the pair's decision have settled. With the OK
       input tied high the LED stays dark in both cases (99.999 % off; iref_late bench, typical,
       10 mA, schematic);
       that slip was kept as a planted fault on the OK driver. The ladder and the state latch of
       E1 and E2 below replace this repair.
     - iref_late, iref_gap (120 C, both ranges, every corner)
   * - D2
     - Sense path with no wire or return resistance: 0.1 ohm between the 10 mA array and the
       ground of Rset and the error amplifier moves the LED current by 0.68 %.
     - serious
     - Four-terminal sense: FB tapped at the middle of the array's top bus, Rset returned on its
       own line to the middle of the bottom bus (``sink`` port PGND), the strap to the VSS pad
       outside the loop. Wire resistance and capacitance from the floorplan (``doc/floorplan.md``)
       in ``sink`` and the top cell; the drawn cells carry their extraction.
     - ground_return (0.3 ohm strap, both ranges, every corner), sink rows
   * - D3
     - Contact heads of the 766 ohm Ron and Rth units (about 70 ohm a unit) put the ladder 7-11 %
       high on silicon, about +4.5 C of trip, which the schematic did not show.
     - serious
     - Ron and Rth are now 2 and 5 units of 3.06 kohm, w 4, l 254: 11 contacts an end, heads
       0.9 % of a unit. R1, Rp and Rdeg units (w 1.7, l 237) take 5 contacts an end, 0.8 %, and
       share their unit, so the heads cancel in VP and Iex. Rset and the sense units (w 2, 3.9 %)
       carry their heads in the schematic as the kit's contact resistor (mrcp1), and share the
       unit, so the heads cancel in the current ratio.
     - trip, hysteresis, derate rows at every corner
   * - D4
     - R1 in ``ptat`` and Rp in ``otp_cmp`` cannot be interdigitated: a 1 % gradient between them
       moves the trip by about 2 C.
     - serious
     - The VP string moved into ``ptat``: R1 and Rp are one interdigitated row of 23 units with
       end dummies (drawn centroid distance in ``doc/layout.md``).
     - trip, trip_mismatch on the extraction; layout/ptat.py
   * - D5
     - Rz of 4200 um and Rf of 921 um of 1 um poly in the clamp: about 0.7 pF spread along Rz.
     - minor
     - Rz and Rf are res_high_po_0p35 units (4 and 2 units of 47.8 um, 215 and 107 kohm); the
       clamp's phase margin is 57-73 deg over the corners on the schematic and 53-70 deg on the
       extraction (clamp bench).
     - clamp_loop_pm on the extraction
   * - D6
     - Every operating point is a 10 us power-up, and the core settles 9.3 us after its ramp at
       slow, -40 C, 1.62 V: with extracted capacitance a sweep could start from an unsettled core.
     - minor
     - The operating-point window was 20 us in every deck (40 us since E10), and every
       deck prints the VP level it starts from (``vp_start``). On the extraction the core settles
       11.1 us after its ramp at slow, -40 C, 1.62 V (startup bench), so the first cut's 10 us
       window would have been short. At that corner the loop bench starts from VP = 0.433706 V
       against 0.433708 V in the startup bench's forced-start reference (0.0004 %).
     - ptat_startup; every bench's run.log (``vp_start``)

The plan's review had checked the CI time (about 150 runs) and found no fault. On the extracted
core the whole sign-off took 55 minutes on a clean clone, because signoff's ngspice mode solves
every DC point with a full operating point. The mismatch samples of otp and derate now sweep only
where their rows read, and ``.ci/run`` took 24 and 21 minutes on a clean clone
(``doc/failures.md``).

Review of the drawn core and the model
--------------------------------------

A third reading took the drawn core, the model and a clean clone's sign-off, and ran concrete
IREF and supply sequences on the whole circuit (typical, 10 mA, extracted core). It found the
protection right only for an IREF that steps on and stays on, and a few faults in the drawing.
The repairs and the rows that hold them at every corner, 10 mA range. Figures in the failing cases
are the review's; those in the fixes come from the schematic runs named in ``doc/failures.md`` and
from the layout scripts' printout, and the rows' figures on the extraction are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - IREF ramping over 100 us at 124-128 C: OK let the comparator decide while Ix was 1.2 uA of
       its 2 uA, the threshold sat 7 C low, the trip latched and the LED stayed dark to 100 C.
     - serious
     - The ladder's bench-referenced term changes sign: two PTAT copies of the core (IPL) enter
       the ladder top and the sink's Ix (IREF/20) leaves it, so a short IREF raises the
       threshold. See the E1 choice below.
     - iref_ramp_settled, iref_ramp_clear (124 C); iref_ramp_off, iref_ramp_trip (135 C)
   * - E2
     - A 10 us IREF gap after a real trip, at 110-120 C: OK low cleared the comparator and the LED
       came back at 5-7 mA inside the hysteresis band.
     - serious
     - The comparator's state is a latch in ``otp_cmp``, transparent while OK is high and frozen
       both ways while it is low; RST (core not running) clears it at power-up only. OTP now
       stays high through the gap.
     - gap_hold_off, gap_hold_trip (120 C), with iref_gap (120 C, untripped: the LED returns) as
       the twin that must stay on; restart rows
   * - E3
     - Power-up above the trip: EN followed DET, not OK, and the LED peaked at 3.7-4.5 mA before
       the comparator could act.
     - serious
     - EN waits for OK and then 0.6-0.8 us more (OEB), so the first decision reaches OTP first.
       The pair's inputs are swapped so that a pair starved of headroom (VDD below about 1.4 V)
       reads hot: a slow ramp otherwise lit the LED at 4.7 mA between 1.2 and 1.35 V.
     - powerup_hot_peak, powerup_hot_trip (10 us ramp) and powerup_slow_peak, powerup_slow_trip
       (200 us ramp), 140 C, with
       supply_step_settled (126 C and 128 C: the LED comes on) as the twin; fault enable_before_ok
   * - E4
     - The core-running hold (NRUN) pulled up through standard PMOS from about 1.2 V only, while
       DET's lvt pull-up worked from 0.5 V.
     - minor
     - NRUN's pull-ups and the DET hold-down are lvt, so the hold acts from about 0.5 V; RST is
       NRUN buffered.
     - powerup_hot and powerup_slow rows
   * - E5
     - The comparator load xm3 sat 0.20 um from the n-well edge with no dummy.
     - serious (silicon)
     - Dummies at both ends of the load and pair rows, at least 3 um of well margin; the layout
       script prints every matched group's distance to the nearest well edge.
     - ``tests/test_layout.py`` on that printout; DRC and LVS
   * - E6
     - The ladder's contact heads (0.9 % of each unit) were in neither the schematic nor the
       capacitance extraction.
     - minor
     - Not repaired: written into ``otp_cmp.spice`` they fail LVS of the drawn cell, which has no
       such device. They move the trip about +0.6 C, inside the trim that comes next.
     - signoff/pending (ladder_heads)
   * - E7
     - Single vias in the R1 and Rp strings, unequal in count.
     - minor
     - Two-by-two cuts at every joint of R1 and Rp, 8 cuts on every unit's path, printed by the
       layout script.
     - ``tests/test_layout.py``; LVS
   * - E8
     - The IX track ran over an Rth body and the comparator tapped the ladder top behind wire.
     - minor
     - The ladder ends at the comparator's side and the gate taps the resistor's own end.
     - DRC, LVS, otp_cmp_hyst on the extraction
   * - E9
     - Row 2 of the ptat PMOS mirror ended 0.20 um from the well edge.
     - minor
     - Dummy rows above and below the array: every matched unit has 11.4 um of well or more.
     - ``tests/test_layout.py``
   * - E10
     - A supply step 1.5 C under the lowest corner's trip: VP rang as the core started and OK rose
       before it settled, so a false trip latched.
     - serious
     - OK rises 9.1-11.6 us after DET (IREF present and core running), from an IREF copy into a MOS
       capacitor; VP settles 3.9-6.1 us after the core runs at every corner, at -40 and 126 C.
       Every deck's operating-point window is 40 us to take it.
     - supply_step_settled, supply_step_clear (126 C and 128 C); fault ok_stuck_high

E1 choice
~~~~~~~~~

A detector of "Ix complete" can only compare IREF with a core current, which spreads by about
15 % over the corners, and every 10 % of Ix still missing when it fires leaves the threshold about
1.5 C low. It narrows the window of a false trip and cannot close it. We took the other repair: the
ladder's standing current is IPL (two PTAT units) less Ix, so Ix enters the threshold with a
negative sign. A part whose reference is still rising then trips late, while its LED current is
still low too, and a missing IREF can no longer bring the threshold down. Two consequences follow:

- An IREF gap raises the release level (about 4.4 C with Ix absent), so the state must be held
  while IREF is absent, which the latch does (E2).
- The trim DAC acts on this term, so it subtracts from the ladder top: a larger code lowers the
  trip, and the search's sense is the opposite of a DAC that adds.

Ix is 0.5 uA. At 1 uA the Ix Rth term over-compensated VBE3's move with the res corner, and the
slow corner tripped first. An IREF above 10 uA now lowers the trip, by about 0.6 C for each 10 %.

Review of the trim plan
-----------------------

A reading of the plan for the trimmed trip point found T1-T5 before the trim was built. The trim
DAC, trim mode and the trim logic are now built, and each finding has its fix and the row or run
that covers it. Figures are from the trim benches (``benches/trim.py``, ``benches/trim_load.sp``),
whole circuit, 10 mA range, clean-clone run of b49dbab with the extracted core unless they say
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A search on the raw comparator with the hysteresis frozen decides 0.46 C after the
       regenerative trip and keeps the largest code below VP, so it lands up to one step low.
     - serious
     - In trim mode OTP shows a trim latch, and the Ih steering follows it. TCLR clears it at each
       step (Ih back at the ladder top), then the comparator decides as in operation and a trip
       snaps through the steering. Two units in series put half an LSB more Ix on the ladder top
       while TM is high, so the search, which keeps the highest threshold still below VP, ends
       within half an LSB of VP when its decisions are all right (F10).
     - trim_trip, trim_trip_mismatch (the search at every corner and slow sample)
   * - T2
     - A search without IREF or with an unsettled core keeps wrong bits and still ends.
     - serious
     - The trim engine (``rtl/nentsd_trim.sv``) starts its search after 32 TCLK cycles of OK
       (two-flop synchroniser), goes back to waiting if OK falls, and raises TDONE only at the end
       of a search with OK high throughout. The trim latch sets only while OK is high.
     - logic_selfcheck (IREF late, absent, lost at bit 2, reset at bit 2, around the model);
       trim_gap_code (IREF lost for 10 us in the second bit, whole circuit, every corner)
   * - T3
     - A code step through 00000 at 125 C latches a false trip. With the DAC as built, whose
       units sink Ix, the lowest threshold is 11111, so a load from 10000 to 01111 is the
       dangerous one when its falling bits come late.
     - serious
     - A trim register reset to 10000 that takes TRIM only at TLOAD's falling edge, and a one-shot
       in the sink (TL precharges 0.9 pF, half of IS discharges it) that holds off the state
       latch's set, never its clear, while TLOAD is high and about 3 us after.
     - trim_load_led (whole circuit at 125 C, every corner, the falling bits 1 us late), and its
       twin trim_load_off / trim_load_trip (a load of 11111 at 128.5 C must trip once the hold-off
       ends); the planted fault holdoff_cap_missing; logic_reset
   * - T4
     - Leaving trim mode erases a trip taken before it.
     - serious
     - The state latch is frozen in trim mode, so it holds the state found on entry, and stays
       frozen 0.5-1.7 us after trim mode (TMR) while the comparator settles on the steering that the
       restored state gives. The output stays off through that hold and 0.6-0.8 us more (TMH into
       the sink's enable).
     - trim_exit_off, trim_exit_trip (tripped at 120 C, two decisions in trim mode, then back)
   * - T5
     - The DAC and 30 trimmed samples add 12-14 minutes of CI.
     - serious (CI)
     - Trimmed samples search and then sweep 95-136 C at 0.5 C steps only (from below the release,
       see ``doc/failures.md``); hysteresis and onset are read at the corners only; the trip at
       three supplies and the DAC's reach, which no row reads, are ``make trim-records``; the 31
       code steps are a bench of their own at the typical corner (trim_steps), which the DAC's
       planted fault targets.
     - the CI time in the README

Trim LSB
~~~~~~~~

The plan's LSB of about 0.6 C assumed a DAC added to a 2 uA Ix. After the E1 repair Ix is 0.5 uA
and leaves the ladder top, and mid-scale must give the untrimmed trip, so the 16 units on at 10000
carry all of today's Ix and the fixed part is empty. One unit is then 31.25 nA, the largest that
keeps mid-scale where it was; a larger LSB would have moved every untrimmed trip and the rows that
stand just under it (supply_step at 128 C). The LSB is 0.37-0.50 C over the corners (0.43 C at
typical), with a reach of 5.6-7.5 C below and 5.9-7.9 C above mid-scale. In the clean-clone run
of b49dbab (extracted core) the 30 slow samples needed codes 8-24 and the corners 15-23, so every
code sits at least 2 LSB inside the range; the samples at codes 8 and 24 are those whose untrimmed
trips were 126 C and 134 C. The smaller
LSB halves the rounding error, which matters more here than reach.

Beyond the plan
~~~~~~~~~~~~~~~

- The state latch could power up set inside the hysteresis band when mismatch tipped it, and with
  VDD stepped on it stayed set if the RST pulse came late (two of the 30 slow samples at 125 C). A
  30 fF capacitor on each node now biases it to power up cleared (``doc/failures.md``).
- An IREF gap taken while tripped within about 2 C of the release cleared the trip at typical
  (extracted core, clean-clone run of b49dbab). The cause was the bench's 200 ns time step, not the
  freeze (F1 below).
- A DAC unit is steered between the ladder top and VDD, never cut. An off switch leaks 0.14 nA at
  150 C and 1.2 V at the fast corner (a single nfet_01v8, W 1 L 0.5), 0.5 % of an LSB. The DAC's feed, ITR, is a current (IREF/40 from four PX units in
  series in the sink), so the DAC is absent with IREF and a short IREF still raises the threshold.

Review of the trim landing and the dimming plan
-----------------------------------------------

A fourth reading ran the landed trim logic on a clean clone, probed the open gap_hold_low rows and
read the plan for dimming, the sink split, the selectable onset and the drawing of the rest. F1, F4,
F5 and F7 are built and covered below; F2, F3 and F6 are findings of the plan for dimming and for
the selectable onset, and are covered by that work when it is built (the DIM rows and iq_dim, and
the onset rows at each code), not yet. Figures in the fixes are from the sign-off run named in the
README (clean-clone run of 6824988, extracted core) unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - trip_hold at 103 C, typical: OK falls 1.4 us into the IREF gap and the state latch flips
       2.4 us later with OK at 0 V and its clear stack off, inside one 80 ns step on the
       decision's edge (maximum step 200 ns); at 50 ns or 20 ns the same run holds.
     - serious
     - A step study (200, 100, 50, 20 ns, and 10 ns where 20 ns was set) on every bench whose rows
       read a latched state, at the rows' temperatures and, for trip_hold and trim_exit, around
       them: trip_hold and trim_exit run at 20 ns, powerup_hot at 100 ns, trim_load at 100 ns,
       iref_ramp, supply_step and powerup_slow at 200 ns, where halving the step leaves their
       figures where they are. The latch is not changed: at 20 ns (and at 10 ns where tried) it
       held at every temperature tried at three corners.
     - gap_hold_low_off, gap_hold_low_trip and the planted fault ok_stuck_high, met and caught at
       every corner; the study in ``doc/datasheet.md`` (Time-step study)
   * - F2
     - A DIM rising edge with the gate parked at 0 V winds the error amplifier up: +17-29 %.
     - serious
     - None yet: DIM is not built. The plan parks the gate 0.35 V under a replica's and holds the
       loop on the replica until FB reaches about 90 % of SET.
     - the dimming work that follows (dim_overshoot)
   * - F3
     - One replica cannot serve both ranges, nor a RANGE change while DIM is low.
     - serious
     - None yet: DIM is not built. The plan switches the replica with RANGE (23 sense units or
       more in series, 5 uA, a scaled range switch).
     - the dimming work that follows (dim_rise, dim_overshoot in both ranges and after a RANGE
       change)
   * - F4
     - The pin-step limit counted the 20 pF pin capacitor: 0.52 mA, 26 % of 2 mA, with a
       perfectly held gate.
     - serious
     - The row holds the output device's current, the pin current less the 20 pF load's, to 1.2
       times the set current, both ranges, every corner (fast at 27 C). The class-AB stage alone
       left 1.33-1.36 times at typical: the output device's DIBL (at a held gate its current rises
       from 10.8 mA to 13.0 mA as its drain goes from 1.0 V to 3.6 V) and its 1.2 pF drain-gate
       capacitance, which the stage holds only to about 70 mV. A cascode with its gate on VDD
       now holds the output device's drain, and the peak is 1.02-1.05 times at typical and slow
       and 1.04-1.12 times at fast, 27 C (``doc/failures.md``).
     - pin_step_peak (typical, slow), pin_step_peak_fast (fast, 27 C), both ranges
   * - F5
     - A separate gate stage and a 15 uA replica put the quiescent current over 90 uA with DIM
       low; a source follower cannot put 1.35 V on the gate from 1.62 V at -40 C.
     - serious
     - err_amp's second stage is a class-AB common-source push-pull inside its Miller loop,
       biased by a floating class-AB control from two flat IREF copies (IRP, IRS), its PMOS side
       of regular VT so that the control current keeps its source's headroom when hot
       (``doc/failures.md``). It idles at 2.2-6.0 uA in the output pair against the class-A
       stage's 10 uA, and gives 0.6-2.0 mA out and 0.39-0.91 mA in at the gate's levels
       (blk_err_amp at three corners); the whole circuit's supply current was 62.6 uA against the class-A stage's 65.2 uA at typical, before the lockout of F8.
     - iq at typical, error_loop_pm at every corner; blk_err_amp (``make blocks``); iq_dim with the
       dimming work
   * - F6
     - Later onset codes leave the derating rows: a knee at 107 C puts the onset above 100 C.
     - serious
     - None yet: the selectable onset is not built. The plan's four codes span 80-100 C.
     - the onset work that follows (the derating rows at each code)
   * - F7
     - 100 slow samples of the trim bench: in one, OTP rose 6.3 us after TCLR fell, after the
       logic's read; the logic kept the bit, the bench saw a trip, and the row went unmeasured.
     - serious (CI)
     - The bench reads each decision at the logic's capturing edge, the fifth rising TCLK edge
       after TCLR falls, found from the saved TCLK. A decision later than that is a trip within a
       small part of an LSB: the bit is kept (``doc/datasheet.md``, How it works).
     - trim_trip_mismatch, trim_code_mismatch; the bench's tests with late, early and missing
       edges (``tests/test_trim.py``); a rerun of the 100 fixed-seed slow samples
       (``signoff sim signoff/nentsd.toml trim --corner slow --samples 100`` on 6824988, searches
       at ngspice's own step): every sample measured, trimmed to 129.5-131 C (mean 130.1 C, sigma
       0.30 C), codes 8-24
   * - F8
     - A VDD ramp of 200 us or slower powered the part up shut down anywhere between the release
       and the trip: OK, a fixed 9-12 us after DET and RUN, came at VDD 1.0-1.24 V, where the
       comparator read an unsettled VP (cool) or, starved, read hot and latched.
     - serious
     - An under-voltage lockout (``cells/uvlo.spice``) in OK's condition: VDD against VA + 1.35 VP
       through Rs and IS copies sets the threshold (1.41 V at -40 C, 1.46 V at 27 C, 1.54 V at
       150 C rising, 19-32 mV of hysteresis, 11-12 mV sigma; blk_uvlo), and a bandgap comparison
       of its own at about 1.3 V covers the range where the core is only partly started. Costs
       9.8 uA (iq 72.4 uA at typical); the low-supply enable still overshoots 12.9 % at ff, -40 C
       (signoff/pending, powerup_lowvdd_overshoot).
     - powerup_ramp_band_led, powerup_ramp_band_clear (1 ms ramp, 110 C), powerup_ramp_hot_peak,
       powerup_ramp_hot_trip (140 C), powerup_ramp_cool_otp (27 C), powerup_ramp_ok_v; the
       planted fault uvlo_bypassed
   * - F9
     - Powered up at 145-150 C (ff, high resistors, 1.98 V) the part lit: the hold-off's precharge
       switch (L 0.15) leaked more than LDC's discharge.
     - serious
     - Switch at L 0.5: 0.2 nA.
     - signoff/nentsd_crossing.toml rows; fault holdoff_precharge_leaky
   * - F10
     - A trial after a tripped one can read tripped (TCLR's cycle is shorter than the comparator's
       recovery): at typical, 20 ns step, the search ends on 10001, 1.7 LSB high.
     - minor
     - None; no nearest-code claim.
     - trim_trip (128.5-131.5 C)

Minor findings:

- The split's check. netgen LVS of the flat sink of 4510885 against mirror, supervisor and sink as
  split (a418458) matches uniquely, 358 devices, with no property errors (``make split-lvs``). The
  nominal figures of sink, tempco, derate, otp, loop, iq, startup, range, restart, iref_off,
  iref_late, ground, derate_loop and clamp at typical (``signoff sim --samples 0``) were the same
  to their printed digits before and after the split, so the stated tolerance is none. The
  mismatch draws follow the flattened device order, which the split changed; the mismatch rows
  are those of the sign-off run named in the README.
- The DIM rise budget (0.75 us against 1 us) is the dimming work's.
- CI time: the README gives the wall and CPU time of one clean-clone run, the rows and the faults.
- Drawing the sink (the heads of the sense and Rset units, the bus inside the Kelvin loop) is the
  drawn macro's.
- ``doc/crossings.md`` now names the commit its run used.
- otp_cmp's comment names 11111, the lowest threshold, as the load's hazard.
- The held-out LED-pin step is the F4 case above. The held-out supply ripple got worse with this
  work: 5.6 % p-p of the LED current for 0.1 V p-p at 1 MHz at typical against 1.5 % (datasheet
  ripple bench), from the class-AB stage's PMOS gate and the cascode's gate on VDD. It is open in
  ``signoff/pending`` (supply_ripple) with the mitigations tried (``doc/failures.md``).
