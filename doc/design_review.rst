Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirement and the plan and worked failing cases by hand. A second reading
of the plan added cases 10 and 11. Every fix below is in the circuit or the
benches. The last column gives the run that covers each case, from the
schematic; figures at corners other than tt come from the first sign-off run
of the whole configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - serious
     - R's channel at VCM with its body at VSS needs a gate above VDD at
       ss_cold (Vth near 0.72 V at Vsb 0.81 V), so R stays near subthreshold,
       k falls below 2 and the ring never starts.
     - V1, V2, R's far end, OTA2's reference and the servo's replica sit at VR,
       about VDD/4, made in ``resistor_servo``. The op-amps and OTA2 have PMOS
       inputs. A body in deep n-well was not taken, because it adds an
       isolated well for less headroom.
     - ``servo_loop``: VC 1.391 V with 0.409 V below VDD at tt. The first
       sign-off run also gives 0.298 V at ss_cold and 0.168 V at ss_hot
       (1.62 V), where the servo still closes with 90.7 degrees of margin.
   * - 2
     - serious
     - A plain OTA1 pair with a 0.35 V tanh scale has no tail headroom at
       VCM, and a degenerated one makes gm follow IB1 only weakly, so the trim
       range misses ss and ff.
     - OTA1, OTA2 and the replica pair are weak-inversion pairs behind the
       same 1/5 res_high_po attenuator, so gm is proportional to the tail
       current and f to IB1.
     - ``trim`` (search on the model, confirmed on transistors, extracted
       core, CI run of this revision): code 43 at tt (1.26 %), 62 of 63 at ss
       (1.78 %) and 25 at ff (0.004 %).
   * - 3
     - serious
     - The ideal pole with a 40 MHz second pole, the Miller zero and
       compression puts the mid code at 1.54 to 1.71 MHz, below
       frequency_typ.
     - A res_high_po nulling resistor near 1/gm6 in series with each Miller
       capacitor, input pair at gm/Id of 8 or less, and B sized from the ring
       with its excess phase.
     - ``osc``: 2.209 MHz at the mid code at tt. ``section_loop``: unity gain
       at 1.26 MHz with 86.4 degrees at tt, and at least 84.1 degrees at the
       corners.
   * - 4
     - serious
     - An ideal IREF source drives the opened pin above VDD in power-down, so
       powerdown reads 8 uA whatever the design does.
     - Every bench takes IREF from a kit pfet_01v8 mirror on its own supply
       with 0.5 pF at the pin. powerdown counts the VDD and IREF pins.
     - ``powerdown`` with the pfet mirror and CLK running: 0.0026 uA at tt
       and 1.52 uA at ff_hot.
   * - 5
     - serious
     - The counter clocked at 10 MHz in power-down draws about 5.4 uA.
     - CLK is gated by EN and TM in ``clock_gate`` ahead of the counter.
     - ``powerdown`` at tt and ff_hot with CLK running and TM high, carrying
       the counter's gate netlist (134 sky130_fd_sc_hd cells) on the kit's
       transistors: 1.668 uA at ff_hot, of which the counter takes 0.133 uA.
       The kit's cell SPICE has no junction areas, so junction leakage is not
       in that figure; the ff Liberty gives about 0.73 uA at 100 C.
   * - 6
     - serious
     - res_high_po rises 6.1 % from 27 to 125 C, so freq_held at ss_hot
       reaches 10.2 to 11.9 %.
     - The DAC's unit current carries a PTAT share from ``gm_bias`` that
       cancels Rb's first-order drift.
     - ``trim`` freq_held and freq_held_temp. The first sign-off run misses
       freq_held at ss_cold (12.95 %) and ss_hot (11.99 %), where the supply
       adds to the temperature drift, so the row is on the pending list.
   * - 7
     - serious
     - Limiter THD of 16 % (1 - 2/k) at k = 2.415 plus op-amp HD3 reaches
       3.3 to 3.5 %.
     - k is centred at 2.2 and the op-amp input pair stays at gm/Id of 8 or
       less.
     - ``trim``: THD 1.95 % at tt and 2.40 % at worst (ss_cold). Over the 20
       mismatch samples of ``osc`` THD reaches 9.5 %, from output offset, which
       is pending with phase_spacing.
   * - 8
     - minor
     - A preset on PHA lets op-amp A saturate during the hold.
     - The preset holds A's V1 at VR + 36 mV, so op-amp A sets PHA through
       its own loop.
     - ``osc`` and ``trim`` startup_us: 2.98 us at worst. The hold brings
       PHB within 0.3 V of VDD, which the own row ``opamp_rail_room`` shows
       (pending).
   * - 9
     - minor
     - Planted faults on the trim row would cost about 180 CPU minutes.
     - The planted fault is aimed at a short bench.
     - CI wall time of each landing.
   * - 10
     - serious
     - The servo's replica pair offset counts five times through the
       attenuator, so 2.5 mV of pair and load offset lets R settle 12.5 %
       high and k fall to 1.96. Only the phase spacing was judged over
       mismatch, and a preset ring dies with its phases still 120 degrees
       apart.
     - The case held. The replica pair grew from W/L 100/2 to 200/4, which
       takes the spread of VC - VR from 6.3 to 3.9 mV (12 seeds of
       ``servo_loop`` at tt). Own rows ``amplitude_mismatch`` and
       ``startup_mismatch`` judge every mismatch sample of ``osc``.
     - ``osc`` over 20 mismatch samples at tt: the smallest amplitude is
       81.7 mV, so amplitude_mismatch is on the pending list. With the servo's
       mismatch removed the same sample still gives 83.2 mV. The remaining
       cause is OTA2's and OTA1's offset, not k.
   * - 11
     - minor
     - The trim bench printed one THD and one start-up time without saying
       which run, so a corner that starts late at its own supply and
       temperature could pass on the 27 C figure.
     - ``trim`` prints thd_pct, startup_us and amplitude_mv as the worst over
       every transistor run at the chosen code, including the run at the
       corner's own supply and temperature.
     - ``trim`` at all five corners in the first sign-off run. At ss_cold the
       judged THD (2.40 %) comes from the run at -40 C and 1.62 V and the
       judged start-up (2.91 us) from the run at -40 C and 1.8 V, neither
       from the 27 C run.

Review of the first cut
-----------------------

The first cut, run at every corner, was read again with its netlists, benches and tt
waveforms, and with runs at conditions that CI does not use. Two changes made since then
were each read by a reviewer who had no part in them (rows 19 to 25, and rows 27 and 28). The
figures below come from the signoff runs of this revision (``signoff sim`` on
``signoff/euphony.toml`` at every corner and over the 20 mismatch samples at tt), with the
core extracted in osc and trim and the block benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 12
     - serious
     - OTA2's input offset reaches PH about 20 times (its 1/5 attenuator, then
       1/(gm1 R)) and OTA1's about 5 times, so over 20 samples the outputs sat
       28 to 100 mV off VCM, phase_spacing reached 3.37 degrees, the smallest
       amplitude 81.7 mV and THD 9.5 %.
     - An offset budget from the block benches (one sigma 10.4 mV for OTA2,
       18.9 and 15.5 mV for OTA1's two outputs, 4.0 mV for the op-amp) gives
       about 170 mV at PH at three sigma, against about 25 mV for 3 % THD. Larger
       OTA2 mirrors met phase_spacing and amplitude_mismatch on the schematic but
       lost THD at ff_hot, so OTA2 stays at its first sizes and the own row
       ``thd_mismatch`` was added. Open, on the pending list.
     - ``offset_gain_ota``, ``offset_loop_ota``, ``opamp_loaded`` over 20
       samples; ``osc`` over 20 samples at tt: 4.02 degrees (sample 1),
       smallest amplitude 188 mV, THD up to 16.9 %
   * - 13
     - serious
     - freq_held reached 12.95 % at ss_cold and 11.99 % at ss_hot. The op-amp's
       B rose 9.6 % from 1.62 to 1.98 V at ss_cold while gm1 R moved 1.9 %.
     - The op-amp bias is sunk by cascoded copies in gm_bias into the op-amp's
       own diode, the pair's body sits on its tail, and the DAC's PTAT share is
       45 %. On the schematic this held 9.87 % and 9.98 %. On the extracted core
       the wiring lag of row 26 moves it again, and with Cc at 27 um square it
       is met by a small margin.
     - ``opamp_loaded`` and ``section_gain`` at every corner and both supply
       ends; ``trim``: 9.94 % at ss_hot and 7.30 % at ss_cold on the
       extracted core
   * - 14
     - serious
     - Start-up ran as a relaxation: with only A's V1 held, B and C went to k
       and k squared times A's offset, and an output came within 200 mV of a
       rail at tt and 52 mV at ff_cold.
     - All three V1 are held and released together. What remains at ss_cold
       comes from the op-amps waking before the servo has raised VC. A switch
       from V2 to VR during the preset is the next step. Open, on the pending
       list.
     - ``osc`` rail_room_mv: 276 mV at tt, 518 mV at ff_cold, 171 mV at
       ss_cold (extracted core)
   * - 15
     - minor
     - The settled window was a fixed 4 us, so a run below about 1 MHz gave no
       figures.
     - The window is eight periods of the frequency found in the record's second
       half, and the trim bench lengthens a run whose record is too short.
     - tests ``three_phase_slow.raw`` (0.8 MHz) and ``slow_short_record.raw``
   * - 16
     - minor
     - The trim bench typed out the whole-circuit deck a second time, the enable
       time stood in three places, and two trim runs shared the cores that
       signoff had already shared out.
     - Every trim run is the osc deck with its code (and, where needed, its
       length) replaced. The measurement reads the enable time from EN in the
       record, so it stands only in the deck. Trim runs go one after another.
     - ``trim`` at every corner; test ``test_enable_time_from_the_pin``
   * - 17
     - minor
     - The op-amp's gain and the comparator's hysteresis and delay in the docs
       came from runs that were not kept.
     - ``opamp_loaded`` and ``comparator`` are benches with reported rows.
     - ``opamp_loaded``: A0 65.4 dB at tt; ``comparator``: 10.7 mV and 4.7 ns
       at tt since its hysteresis comes from a steered current
   * - 18
     - minor
     - Every schematic carried a note on how it was first placed, and the trim
       bench opened with a summary of its steps.
     - Removed.
     - the files themselves
   * - 19
     - serious
     - With the bias change of row 13, B fell 14 % at tt, so tt needed code 39
       and ss code 56 of 63, leaving too little range for an extracted core that
       runs slower.
     - Cc went to 27 um square, which brings code 32 back above 1.7 MHz on the
       extracted core at tt.
     - ``osc``: 1.80 MHz at the mid code at tt; ``trim``: ss at code 59,
       ff at code 25 (extracted core)
   * - 20
     - serious
     - freq_held passed on the schematic by 0.02 % at ss_hot, with the trim
       error inside it.
     - The curvature left comes from OTA1's NMOS pair against the servo's PMOS
       replica. A replica of OTA1's own device and density is the fix, not done.
     - ``trim`` at ss_hot and ss_cold
   * - 21
     - serious
     - startup_mismatch at ss_cold (20 samples at the mid code) reached 12.0 us
       on the schematic, because the mid code ran slow there.
     - Row 19 raises the mid-code frequency. The mismatch rows are judged at tt
       only, as the locked rows are, so this case is not rerun in CI.
     - a review run, ``osc --corner ss_cold --samples 20``, not repeated
   * - 22
     - minor
     - gm_bias's L 8 bottom devices leave saturation at ss_hot (Vds 0.140 V
       against Vdsat 0.173 V at 1.62 V), with only 2 mV of margin at tt.
     - Not changed. The copies still match because they all sit at one Vds.
       Cascodes biased from their own branch are the fix.
     - ``opamp_loaded`` iboa_ua at every corner
   * - 23
     - minor
     - The op-amp pair leaves saturation at ff, 125 C and 1.62 V, a crossing,
       where A0 falls to 50.6 dB.
     - Not changed. The ring still runs there.
     - ``make crossings`` (doc/crossings.md)
   * - 24
     - minor
     - The drawn core no longer matched the schematic after the bias change.
     - The device table of layout/core.tcl follows the schematics, and LVS
       matches.
     - ``signoff run signoff/core.toml``: LVS
   * - 25
     - serious
     - phase_spacing and amplitude_mismatch also miss over mismatch at ss_cold,
       with the old cells too.
     - As row 12. Not judged in CI, where the mismatch rows run at tt.
     - a review run, ``osc --corner ss_cold --samples 20``
   * - 26
     - serious
     - The extracted core runs 25 % slower than the schematic at tt with about
       5 % THD. OTA1's load nodes run at a few uA and take 40 to 70 fF of wiring
       each, which the 30 to 50 fF estimates on V1, V2 and PH did not cover.
     - Tracks cut to their stubs, packed, and OTA1's quiet nets on their own
       levels (14.4 to 8.4 pF of wiring). A lasting fix needs OTA1's load nodes
       made tolerant of about 60 fF or given more current, not done. thd and
       freq_trimmed stay on the pending list.
     - ``core_ring`` in signoff/core.toml; ``trim``: THD 5.78 to 6.83 %,
       freq_trimmed 0.51 % at worst (extracted core)
   * - 27
     - serious
     - A nulling resistor far above 1/gm6 (L 7.5) cancels the wiring lag at tt,
       but levels the op-amp's gain out above its zero, so the in-phase mode of
       the ring has no gain margin near 40 to 50 MHz (loop gain -0.4 dB at
       ff_cold). The schematic ring then oscillates at 42 MHz, and the lead,
       which follows Rz Cc, is too strong at ss and too weak at ff.
     - Rz went back to L 3.5, close to 1/gm6, interpolated between the lengths
       run (10 to 12 dB of margin at L 2.5, 0.4 to 1.2 dB at L 7.5) to keep 7
       to 9 dB. The ``inphase_loop`` bench then showed the margin set by OTA2's
       lag at V1 rather than by Rz. OTA2's attenuator is now L 7.2 and its
       inner nets are drawn short, and Rz is L 5.5 to give back the lead at
       2 MHz that OTA2's lag gave V1. The bench gives 7.65 dB at ff_hot and
       8.0 to 9.3 dB at the other corners with no IB2 added.
     - ``inphase_loop`` at every corner, with no IB2 added and with 8 uA added
       (section leaves with the extracted wiring)
   * - 28
     - minor
     - During the three-V1 hold PHA reaches 280 mV from VDD at tt on the
       extracted core.
     - As row 14.
     - ``osc`` rail_room_mv at tt
   * - 29
     - serious
     - At wake-up the op-amps lift their own outputs. In power-down the Miller
       node X1 is held at VSS while PH sits at VCM, so when the bias returns
       the output stage's sources push 40 uA into PH while M6 is still off, and
       all three outputs rise by about M6's gate voltage (0.79 to 1.45 V at
       ss_cold). opamp_rail_room was 171 mV at ss_cold. A switch from V2 to VR
       during the preset made it worse (PHA 14 mV from VDD), because op-amp A
       then integrates the 36 mV preset with nothing to null it.
     - The output stage's gates reach IBIAS through RD, 32 units of
       res_high_po_0p35 L 12 (about 410 kOhm), so the stage wakes about 0.9 us
       after the tail and M6. 100 to 600 kOhm gave 282 to 479 mV at ss_cold;
       a longer delay reverses the kick at ff_cold.
     - ``osc`` rail_room_mv at every corner (406 to 581 mV on the extracted
       core); ``core.toml`` DRC, LVS and core_ring with RD drawn
   * - 30
     - moderate
     - With RD in place the model's code curve runs about 1.4 % slower than
       before, while the ring on transistors runs 0.7 to 0.9 % slower. At
       ss_hot, held, the model misses model_agreement (3.62 %), and the search
       reaches code 63, so the one-code confirmation leaves 1.78 % of trim
       error, above the half step of the trim budget.
     - Not fixed. The block figure that moves with RD is not found yet; the
       wiring split is not the cause (RD's inner nets carry under 0.3 fF to
       any leaf net). model_agreement stays on the pending list. The
       confirmation keeps its one-code move, as the trim procedure gives it.
     - ``trim`` at ss_hot with and without RD (review runs, extracted core)
   * - 31
     - minor
     - The notes of the RD change said that a sleep under about 3 us leaves
       MO's gates low and the next wake-up with a larger kick. MO turns off
       within 50 ns of EN falling, and a second wake after 0.5 to 3 us at
       ss_cold gives the same rail room (467 to 469 mV) and start-up (3.57 us)
       as the first.
     - The notes and the datasheet now give these runs.
     - review copies of ``osc`` with a second EN pulse at ss_cold and ff_cold

Rows 29 to 31 come from the op-amp's wake-up change (RD) and from its review by a reviewer
who had no part in it. The reviewer worked the cases of the change at ss_cold, ff_cold and
two ff crossings at -40 C, with short sleeps, AC, noise and power-down runs (extracted core,
and schematic for the op-amp alone), and found the faults of rows 30 and 31; the other
cases showed none. The figures of rows 29 to 31 come from the clean-clone CI run of this
revision and from the review's runs.


Amplitude regulation
--------------------

The regulator and the offset work were planned against the plan's review of amplitude
regulation (rows R1 to R7 below, failing cases worked by hand before the change) and then
reviewed once more, after they were built and drawn, by a reviewer who had no part in them
(rows 32 to 37). Rows A1 to A7 are repairs of this revision found by a review of the
previous one. Unless a row says otherwise, its figures come from runs of this revision
named in the last column, on the extracted core with the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - OTA1's output into R is the same weak-inversion pair as its limited copy, so
       its gain falls 5 to 12 % at 150 to 250 mV of PH and a small-signal model reads
       4 to 10 % high, with the trim 3 to 8 codes off.
     - The model takes the regulated amplitude from a run of amp_control alone
       against a stand-in ring (``bench/model_detector.spice``, with the drawn
       regulator's wiring), drives the blocks at that amplitude and solves the ring
       for its frequency and the rise of gm2 that brings the loop gain to one. The
       confirmation on transistors moves codes until the error is within half a step.
     - ``trim`` at every corner: codes 35 (tt), 49 (ss_hot, ss_cold) and 20 (ff_cold, ff_hot), trim error 0.10 to 0.43 %, the search one code above the kept code at every corner. model_agreement 0.93 to 1.73 % (met at every corner).
   * - R2
     - serious
     - A target fixed in volts moves the OTAs' x from 0.76 at -40 C to 0.45 at 125 C,
       about -4 % and +3 % of frequency, so freq_held reaches 11 to 13 % at ss.
     - The target is the soft maximum of six followers against a replica of six
       with half the tail, so it rises with absolute temperature as the OTAs' tanh
       scale does.
     - ``osc`` amplitude_mv: 117.5 mV at ss_cold, 149.3 mV at tt, 188.9 mV at ss_hot and 197.1 mV at ff_hot at the mid code. ``trim`` freq_held: 0.31 % at tt, 1.69 % at ff_cold, 5.86 % at ss_cold, 8.75 % at ff_hot and 13.37 % at ss_hot, where the row is missed and pending: the rise of the target with temperature costs about 3 points there (doc/design_notes.md).
   * - R3
     - serious
     - The THD budget left out the OTAs' own tanh: 1.6 % at 200 mV and 2.4 % at
       250 mV at PH, over 3 % at the top of a 150 to 250 mV target.
     - Target near 140 mV at 27 C, PTAT, at least 100 mV at -40 C.
     - ``trim`` thd: 1.66 to 2.16 % at every corner (ss_hot worst), 1.71 % at tt. ``osc`` thd_mismatch over 20 samples: 2.27 to 8.03 %, missed and pending.
   * - R4
     - serious
     - Resetting the integrator each burst with k_start at 2.4 to 2.6 leaves the loop
       0.5 to 0.9 of k to remove and a slow pole of 2 to 4.5 us: start-up 8 to 12 us
       at ss_cold.
     - k_start stays at 2.2 from the fixed mirror; PRESET preloads VREG and CREG to
       about 2.5 uA of added current; the loop was designed on the envelope measured
       by the regulation bench at each corner.
     - ``trim`` startup_us: 3.00 to 5.19 us (ss_cold worst). ``regulation``: overshoot 0.19 to 1.38 % and settling 0.79 to 1.79 us for steps of 10 to 15 % at every corner. Row 32 shows
       that the preload still arrives late.
   * - R5
     - serious
     - Offsets put OTA1 off centre at DC, so over mismatch THD reached 6 to 8 % and
       phase spacing 5.2 degrees with about 110 mV of output offset.
     - OTA2's mirrors at L 2 (sinks 6/2, source standard-Vt 8/2) and without its
       spare outputs, the op-amp's pair at W/L 7/2.1; the detector is AC-coupled and
       full-wave about the star point, so no offset reads as amplitude.
     - ``osc`` over 20 samples at tt: phase spacing 0.18 to 2.61 degrees (met), output offset 18 to 71 mV, THD 2.27 to 8.03 % (thd_mismatch missed), amplitude at least 129.9 mV, start-up at most 4.23 us. ``offset_gain_ota`` sigma 6.89 mV
       (was 10.4), ``opamp_loaded`` offset sigma 3.82 mV (was 4.04).
   * - R6
     - minor
     - IB2 now moves 30 to 50 %, which moves the in-phase mode's margin, estimated at
       7 to 9 dB and never run.
     - A bench of the in-phase loop, with every PH broken and the drawn wiring, at no
       added IB2 and at 8 uA (the settled added current is 2.7 to 5.4 uA). It found
       4.5 dB at ff_hot; OTA2 was redrawn with short inner nets, its attenuator units
       went to L 7.2 and the op-amp's Rz to L 5.5.
     - ``inphase_loop`` at every corner: 7.79 dB (ff_hot, no IB2 added) to 10.74 dB.
   * - R7
     - minor
     - A count started at EN includes the start-up at a frequency 10 to 20 % low.
     - TM rises at 5.2 us, after start-up.
     - ``testmode`` at tt: TM at 5.2 us, the count reads 333 against 332.59 (0.41 counts).
   * - A1
     - serious
     - The trim range sat at its end: tt needed code 43, ss 62 of 63, and the ff
       crossing with high passives ran out of range.
     - The regulated ring runs near 2.0 MHz at code 32 (the lower amplitude raises
       the frequency about 7 % per 100 mV).
     - ``osc`` at tt 1.926 MHz, 3.7 % under 2.0 MHz (the aim was 3 %); ``trim`` codes 20 to 49, at least 14 codes from either end at every corner; ``make crossings``
       (doc/crossings.md): codes 12 to 49 at three crossings; at ff, 125 C and 1.98 V with high passives the trim needs code 63 (1.98 MHz), so that crossing has no code to spare and stays pending.
   * - A2
     - moderate
     - The comparator's hysteresis was 0.99 mV at ff_hot, under the 1.3 mV rms noise
       estimate at PH, so SQA could chatter.
     - The hysteresis comes from a small current that the output steers to one side
       of the input pair; the old cross-coupled load stopped latching at ff_hot.
       comparator_hysteresis is an own row of at least 5 mV.
     - ``comparator`` at every corner: 9.64 mV (ff_cold) to 12.45 mV (ss_hot).
   * - A3
     - moderate
     - The in-phase margin (review row 27) was interpolated and never run.
     - As R6.
     - ``inphase_loop``
   * - A4
     - minor
     - The package euphony/ opened as "measurements" while it holds the block runs and
       the ring model.
     - Its opening line says what it holds.
     - euphony/__init__.py
   * - A5
     - moderate
     - The mismatch rows run at tt in CI, and rows 21 and 25 saw misses over mismatch
       at ss_cold.
     - ``make mc CORNER=ss_cold`` runs the 20 samples at any corner.
     - ``make mc CORNER=ss_cold`` (outside CI): phase spacing 0.23 to 3.46 degrees (2 of 20 samples over 3), amplitude at least 98.1 mV (sample 19 under 100), start-up at most 7.20 us, THD 2.31 to 10.15 %; the misses are on the pending list.
   * - A6
     - minor
     - signoff/euphony.toml's library reason said that the IP has no logic.
     - It names the test-mode counter and the benches that judge it.
     - signoff/euphony.toml
   * - A7
     - minor
     - The missed crossing stood under a key without a colon, which stands for items
       not built.
     - The crossings' missed rows are listed as crossings:spec:ROW with the crossing named in the reason; crossing_ff_high_rc_trim is gone.
     - signoff/pending
   * - 32
     - moderate
     - amp_control's bias wakes after the release. PB carries 14 PMOS units of 4/4
       (about 1.9 pF) that MB1 pulls down at 1 uA, and the error amplifier's tail
       node CSO charges the pair's body at 1 uA, so at ss_cold CSO is 0.39 V at the
       release and reaches its level only at 3.8 us. VINT is still rising at the
       release at every corner (0.56 to 0.61 V), the loop is open while the ring
       grows, and at ss_cold the envelope overshoots to 181 mV, 53 % over its final
       119 mV, before the loop takes it back.
     - PB's diode is six units pulled by 3 uA, and while PRESET is high light units
       add about 4 uA into CSO and pull about 4 uA from each of S and SR, so CSO is
       within 60 mV of its level and the detector has settled at the release. The
       loop is then awake while the ring grows, and the start-up overshoot becomes
       its own: 31.2 % at ss_cold (38.4 % before), 28.0 % at ss_hot (8.2 %) and
       40.4 % at ff_hot (17.4 %), because the error amplifier's output current through
       RZ pulls VREG 0.2 to 0.3 V under VINT during the growth. startup stays
       met (5.22, 4.21 and 2.96 us). The proportional path is left to the loop's
       redesign.
     - copies of ``osc`` at ss_cold, ss_hot and ff_hot with amp_control's nodes
       saved
   * - 33
     - minor
     - regulator_current_max is read while VINT still ramps (8.15 to 9.56 uA inside
       the window at ss_hot), so it is not the end of the range, and the in-phase
       bench's 8 uA rests on the settled currents rather than on a measured end.
     - Not fixed. The row is reported only; the settled added current is 2.7 to
       5.4 uA at the corners, inside the 0 to 8 uA that inphase_loop runs.
     - ``regulator_range``; review copy with VINT saved
   * - 34
     - moderate
     - The regulated model shared the large-signal drive of the first code among
       every code of a condition, though at ss the searched codes run 1.5 to
       2.1 MHz apart.
     - A condition keeps a drive for each frequency that its codes need; a code
       whose solved frequency lies over 3 % from the nearest drive gets its own.
     - ``trim`` at every corner (model_error_pct)
   * - 35
     - minor
     - The stand-in ring of the model's detector run sits at 2 MHz whatever the
       code: 141, 144 and 147 mV at 1.4, 2.0 and 2.4 MHz at tt, about 2 % of
       amplitude and 0.15 % of frequency at the ss and ff mid codes.
     - Kept at 2 MHz, where the trim compares the model with the transistors.
     - review copy of ``model_detector.spice`` at tt
   * - 36
     - minor
     - The planted fault regulator_zero_shorted is caught at ff_cold alone (41.3 %
       overshoot against 0.25 %), 11.1 % at tt and 0.86 % at ss_cold, and it runs
       on a whole-circuit bench.
     - Kept: the zero matters where the loop is fastest, and the fault is planted
       in the drawing as in the schematic, so the regulation bench sees it. A short
       loop bench of amp_control is not built.
     - ``regulation`` on the patched copy, tt and ff_cold
   * - 37
     - minor
     - The regulation post script took the level before the step while the envelope
       could still be moving (the faulted ring at ss_cold read a 38 % step).
     - The step comes at 9.5 us instead of 7.5 us, and the envelope's change over the
       microsecond before it is printed as drift_pct, a figure with its own row
       (regulation_drift, at most 2 %), never an error. The planted fault still fails
       regulation_overshoot at ff_cold on a settled ring (21.3 % with 1.83 % of drift);
       at ss_cold the faulted ring is still moving at the step (2.33 %) and fails the
       drift row.
     - ``regulation`` at tt, ss_cold and ff_cold on the design and on the patched copy

Rows 32 to 37 come from a review of the regulator, the offset work and the model change by
a reviewer who had no part in them. The reviewer worked headroom at ss_cold and ff_hot,
the range of the added current against each corner's need, the step response at ss_cold,
start-up at ss_cold, ss_hot and ff_hot, a sleep and wake, detector mismatch over 10 seeds
(141 to 154 mV about 144 mV), the mismatch of the three outputs (at most 3 % of the added
current), the detector's ripple and its answer to phase offsets and harmonics, and the
target's temperature law, and found the faults above; trim, the model bench, powerdown,
the ring over mismatch and the crossings were not run in the review.

The held frequency and the limited output
-----------------------------------------

The plan's section on the regulated ring over temperature and its limited output was
reviewed before the change (rows L1 to L3, failing cases worked by hand). Rows B1 to B7
are repairs of this revision found by a review of the previous one, and rows from 38 on
come from a review of this revision's circuits by a reviewer who had no part in them.
Figures come from runs of this revision on the extracted core with the other blocks as
schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - L1
     - serious
     - A softer limiter (x from 0.84 to 0.45) removes the envelope's restoring term,
       so the old loop overshoots 25 to 35 % and settles in about 4 us, and nothing
       bounds the growth at the hot low-supply crossing.
     - Tried and not taken. The limiter at x = 0.42 with a clamp on OUTN and four
       loops brought thd_mismatch to 3.14 %, but the envelope was still moving at the
       target step (drift 2.38 % at tt and 8.02 % at ss_cold against 2 %), because the
       added current the soft limiter needs spreads from about 3.5 to 9 uA over the
       corners and one preset cannot serve them all (design notes, A softer limiter).
       The old limiter stays and thd_mismatch stays pending.
     - ``regulation`` at every corner; ``osc`` over 20 samples at tt (thd_mismatch
       7.89 %, pending)
   * - L2
     - serious
     - An nfet_01v8_lvt replica pair at VR has no tail room at ss_cold.
     - The replica is OTA1's own device at OTA1's density, with its gates returned
       toward VCM by dividers at OTA1's share of 1/5. Its common mode sits about
       90 mV under OTA1's, so gm1 R over IB1/I_rep stays within 1.4 to 2.6 % from
       -40 to 125 C at ss and ff, not the 1.5 % of the plan, but nearly linear in
       temperature, which the DAC's PTAT share (now 55 %) takes out.
     - ``servo_loop`` tail_room_v 0.107 V at ss_cold; ``section_gain`` gm1r_irep at
       -40, 27 and 125 C at ss and ff (schematic)
   * - L3
     - serious
     - A linear limiter does not free the target's slope, because OUTP's tanh alone
       sets the pole.
     - The target stays on OTA1's scale. The held drift is closed by the replica and
       the PTAT share.
     - ``trim`` freq_held at every corner: 0.64 % (tt), 2.71 % (ff_cold), 4.07 % (ff_hot), 5.37 % (ss_cold) and 6.07 % (ss_hot), clean-clone sign-off run
   * - B1
     - serious
     - freq_held stood on the pending list after it had been met.
     - Mended in this revision by the replica of OTA1's own pair, gm_bias's longer
       cascodes (B rises 1.46 % from 1.62 to 1.98 V at ss, 27 C, against 2.30 %) and
       the PTAT share. The row is off the pending list.
     - ``trim`` at every corner (row freq_held); ``opamp_loaded`` at ss with vdd 1.62 and
       1.98 (schematic)
   * - B2
     - moderate
     - The regulator was drawn as one row 991 um long, which tripled the core's area.
     - amp_control is drawn in four rows with the detector's taps kept at 30 to 46 fF;
       the leaf drawer takes a row break in any cell's placement list. The core is
       385 by 684 um (266,845 um2, from 621,750 um2).
     - signoff/core.toml, SIGNOFF PASS; core.area_um2
   * - B3
     - moderate
     - The regulation post script took the level before the step while the envelope
       could still move.
     - The step comes at 9.5 us and the envelope's drift before it is a figure with its
       own row (regulation_drift, at most 2 %). The planted fault is no longer caught
       on this revision's loop (19.4 % overshoot at ff_cold, and no step at ss_hot,
       where the regulator sits at its lower end), so it stands as a listed miss.
     - ``regulation`` at every corner; the patched copy at every corner
   * - B4
     - minor
     - inphase_loop ran 0 and 8 uA of added IB2 while the regulator reaches 22 to
       32 uA, read while VINT still ramped.
     - regulator_range reads the high end 12 us into the far-over set (0.11 % of drift
       over its last 2 us at ss_hot, 15.7 uA there and 32.2 uA at ff_cold), and the
       in-phase row runs 0 and 33 uA. The margin grows with the added current.
     - ``inphase_loop`` at every corner at 0 and 33 uA; ``regulator_range``
   * - B5
     - minor
     - The rows table said schematic for the regulation bench, which runs the drawn
       core.
     - The datasheet's generator names the drawn core for every deck that holds it,
       alone or through the IP's levels, with a test; signoff's words "on the schematic"
       are left out of the Status column where the Netlist column names the drawn core.
     - tests/test_datasheet.py; the rows table of README.md and doc/datasheet.md
   * - B6
     - moderate
     - CI took 166 CPU-minutes of user time against an aim of 90.
     - Not met. The clean-clone run of this revision took 9,011 s of user time (150
       CPU-minutes) and 44:22 of wall time. Its longest single run is testmode (one
       43 us run on one core, about 15 minutes): scratch copies of its deck cut at
       10 us ran 2.3 times slower per microsecond once the counter counts than before,
       from GCLK's edges and the counter's co-simulation, so the run cannot be
       shortened without shortening the 64-period window. The new thd_hot_low_supply
       row adds one osc run and the regulation run grew from 12.5 to 14.5 us.
     - ``.ci/run`` on a clean clone under ``/usr/bin/time -v``
   * - B7
     - minor
     - The quadrature output was not built and not on the pending list.
     - Listed as quadrature_output, a key without a colon, until it is built.
     - signoff/pending
   * - 38
     - serious
     - The NMOS replica sets R from an NMOS slope factor while gm2 comes from OTA2's
       PMOS pair, so k = 1/(R gm2) is no longer a pure current ratio and falls at the
       hot corners: 2.155 to 1.900 at ss_hot, 2.112 to 1.984 at ff_hot, 2.318 to
       2.176 at ss_cold and 2.198 to 2.134 at tt (section_gain, mid code, schematic,
       before and after the replica change). ss_hot and ff_hot sit under the plan's
       2.09 before any mismatch, and the regulator at ss_hot has nothing left to remove.
     - Not fixed in this revision. A share of the fixed IB2 mirror that follows the
       NMOS replica against OTA2's PMOS pair would re-centre k; section_k then needs a
       lower bound at every corner.
     - ``section_gain`` at every corner (section_k, reported)
   * - 39
     - serious
     - The new replica's offset (VC - VR 17.4 mV at one sigma, 3.6 % of R) moves k in
       all three sections together. At ss_hot, R raised 5.9 % and 9.2 % by a smaller
       ITEST (1.6 and 2.6 sigma of that offset) gives 121.7 mV and 71.7 mV at the mid
       code, the latter still falling at the end of the run, against the 100 mV row, so
       about 2 % of parts at ss_hot would miss the amplitude row from this source alone.
       CI's 20 samples run at tt, where the same R gives 150.6 mV.
     - Not fixed in this revision, with row 38. The replica's offset comes down with a
       3:1 null, more pair units or larger divider units (design notes, Servo offset),
       and osc over 20 samples at ss_hot shows it.
     - review copies of ``osc`` at ss_hot, ss_cold, tt and ff_hot with ITEST lowered
   * - 40
     - serious
     - The softer limiter, merged with the regulator's earlier wake: osc at ss_cold
       starts in 12.0 us (envelope at 302.8 mV at 3.9 us, decaying with about 2.2 us),
       regulation drifts 9.52 % at ss_cold and 3.61 % at tt before the step, and rail
       room at ff_cold is 274.1 mV (42.4 mV at ff, -40 C and 1.62 V).
     - The softer limiter was not taken (row L1). Its last loop mended start-up and rail
       room at the CI corners but not the drift.
     - review runs of ``osc`` and ``regulation`` on the softer limiter's circuit
   * - 41
     - moderate
     - The soft clamp on OUTN sits at 0.8 VCM, only VR + 0.243 V at 1.62 V, so at ff,
       125 C and 1.62 V the softer limiter's ring holds 422 mV with 6.45 % THD and the
       clamp limits nothing.
     - Not taken with the softer limiter (row L1). A later clamp is set against PH's
       excursion at that condition and shown acting there.
     - review run of ``osc`` at ff_hot with VDD 1.62 V on the softer limiter's circuit
   * - 42
     - moderate
     - regulator_zero_shorted straddles its row: 19.40 % overshoot at ff_cold with the
       step at 9.5 us, 21.18 % with the step at 11.5 us.
     - The fault stands as a listed miss (row B3). A fault of the loop that fails a row
       by a clear margin comes with the loop's next change; the step time is not moved
       to catch it.
     - ``regulation`` on the patched copy at ff_cold, steps at 9.5 and 11.5 us
   * - 43
     - minor
     - The datasheet printed k, gm1 R and the model's start-up margin from before the
       replica change.
     - The rows table is written again from the clean-clone sign-off run of this
       revision.
     - ``make datasheet`` on that run
   * - 44
     - minor
     - The datasheet claimed its figures over every process, a count good to one count
       from EN and the trim's first-order span, and kept older figures.
     - The exceptions, the count's start and the first-order figures are stated; figures
       come from this revision's runs.
     - ``make typ``, ``make heavy``, ``make testmode``, model at tt, ``make crossings``

Rows 38 to 43 come from a review of this revision by a reviewer who had no part in its
circuits. The reviewer worked k and R over the corners, the replica's offset against the
amplitude row at ss_hot, power-down and the VCM pin's current at ff_hot, bias start-up at
ss_hot, ss_cold and ff_cold, the trim range left by the replica's offset, the drift
measurement of the regulation bench, the planted fault at two step times, and the softer
limiter's start-up, drift, rail room and clamp. Trim, real mismatch samples, servo_loop,
section_loop, opamp_loaded, inphase_loop and regulator_range were not run in the review.
