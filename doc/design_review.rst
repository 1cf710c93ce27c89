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
     - ``trim``: code 26 at tt (error 0.83 %), code 40 at ss (0.63 %). At ff
       the first-order law missed by 3.4 %, so the search now takes secant
       steps on transistor runs and chooses code 12 (0.93 %).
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
     - ``powerdown`` at tt with CLK running and TM high. The counter itself
       is not built yet, so its leakage stays on the pending list.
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
