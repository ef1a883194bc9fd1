Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case that they worked through from the kit's model files. The plan was fixed for every one, and no
limit was eased. A second review later added R12. The last column names the bench or run that covers
the case in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard pfet_01v8 input pair needs about 1.18 V of source-gate voltage at ss_cold, so with the
       input at 0.5 V and a 1.62 V supply the tail keeps about 0.02 V.
     - Serious
     - The input pair is pfet_01v8_lvt, its well chosen from the gm/ID tables at ss_cold and ff_hot.
     - ``sizing.size`` printout of the tail margin, ``dc`` and ``function`` at ss_cold
   * - R2
     - With the LVT pair (10.9 mV um) at 100 um^2 per device the two opamps give 2.2 to 2.5 mV of
       offset sigma, and a 40-sample sigma carries an 11% standard error.
     - Serious
     - At least 250 um^2 per pair device, a mirror adding below 0.2 mV, 1.5 mV design target.
     - ``offset`` with 40 fixed seeds
   * - R3
     - The NMOS mirror load was missing from the noise budget. At gm1 = 200 uS and 100 um^2 it adds
       about 69 pA and the high range reaches 93 pA at ff_hot.
     - Serious
     - gm1 at least 600 uS in weak inversion, mirror gm3/gm1 at most 0.5 and at least 300 um^2 per device.
     - ``noise`` at every corner
   * - R4
     - A second stable point that exists only from 110 C to 150 C passes both sweeps, because ngspice
       starts every ``.dc`` from the same guess and ``bias_ic`` ran only at the corner temperatures.
     - Serious
     - Each sweep runs from two seeds (zero-current state and working point), the grid extremes and the
       start-up node states are released every 10 C from -55 C to 150 C, and gmin or source stepping
       counts as a failure. Because signoff's ngspice solves every ``.dc`` point afresh, each
       curve is a loop of operating points, each seeded with the point before.
     - ``bias_sweep``, ``bias_ic``, the planted start-up fault
   * - R5
     - At ff_hot the buffer input sits at 0.15 V and the LVT threshold near 0.44 V, so the mirror's
       gate-source voltage must stay below about 0.54 V, while a quiet mirror pushes it up.
     - Serious
     - A drain-gate margin of 0.05 V at ff_hot, with nfet_01v8_lvt in the mirror and the pair's well as
       the levers.
     - ``sizing.size`` printout, ``function`` at ff_hot
   * - R6
     - A 1 ms ramp to 1.98 V crosses 1.62 V at 818 us and still rises, so a plain beta multiplier moving
       17 to 25% per volt settles 35 to 81 us after the crossing. At ss corners a crossing taken behind
       the source impedance never occurs.
     - Serious
     - Supply rejection below 2% from 1.62 V to 1.98 V. The crossing is taken from the ideal ramp and an
       early settling reads zero.
     - ``startup`` at every corner, with its supply ``.dc``
   * - R7
     - The start-up fault was aimed at ``bias_updown`` and the quarter-area pair at ``noise_high``,
       neither of which can see its fault.
     - Serious
     - The start-up fault is aimed at ``spec:bias_ic``. The input-pair fault is aimed at ``spec:offset``
       and at the model's noise figure. No legal size turns the injector fully off, so the planted
       start-up fault ties its gate to vdd.
     - signoff's faults check
   * - R8
     - The plan had the TIA output sourcing the photocurrent. It sinks it, and full scale reaches 0.15 V
       at ss_hot.
     - Minor
     - The benches inject the photocurrent into ``iin``, and the output stage sinks its own current plus
       30 uA at 0.15 V, ss_hot.
     - ``dc`` and ``function`` at ss_hot
   * - R9
     - A strong-inversion reference moves 0.52 to 1.77 times over corners, so gain-bandwidth is lowest at
       ss_cold and the buffer's phase margin lowest at ff_hot.
     - Minor
     - A weak-inversion beta multiplier, and every current-dependent budget checked at both ends.
     - ``loop`` at ff_hot, ``ac`` at ss_cold
   * - R10
     - The range switch is worst at ss_hot, and a 10 kOhm vref source would add 19 pA of noise.
     - Minor
     - The switch is sized at ss_hot for below 1.5% of 10 kOhm. The benches feed vref through 50 Ohm.
     - ``dc`` at ss_hot, ``noise`` at tt
   * - R11
     - A 0.1 V grid of initial conditions costs 1,891 transients a corner, most of the CI time.
     - Minor
     - A 6 by 6 grid at the corner temperature and its extremes every 10 C, about 160 transients a
       corner.
     - CI run time
   * - R12
     - Transimpedance, bandwidth and noise bind on the extracted core, but the drawn blocks get one row
       each in an analog configuration. A drawn opamp with 0.7 pF between ``inn`` and ``out`` adds to
       C_high in the TIA and takes the high-range bandwidth to about 73 kHz at ss_hot, while every row
       still passes on the schematic.
     - Serious
     - Not built yet, because nothing is drawn. When the layouts land, ``dc``, ``ac`` and ``noise`` run
       at every corner with both opamps and the bias generator extracted in the whole front end, a
       missing extracted netlist fails the run, and these figures are labelled extracted.
     - listed in ``signoff/pending`` under ``extracted_core``
