Design review
=============

This page lists the findings of two readings of the plan against the specification. Each finding
is a concrete failing case, and the plan was changed where the case held. No limit
was eased. The table gives, for each finding, the test or run that covers it now, or says plainly
that it comes with a part that is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A feedback divider makes only alpha of 1 or more, so a sensor 0.07 below a reference near 1.0
       cannot be built and the sensitivity row cannot be met.
     - high
     - Sensor at alpha 1.00 through the ``unity`` input, reference codes above it. The tap range was
       set from the alpha sweep on the typical schematic.
     - ``make alpha-sweep`` (``doc/alpha_sweep.rst``), trim and sensitivity benches
   * - 2
     - The model lacked the 1/Va term and the alpha ratio, 1.4 to 3.2 % off over 0 to 70 C.
     - high
     - The model follows f0*(va0/Va)*exp((Va - v0)/(n*vt))*(T/T0)^m with each regulator's measured
       Va/Vb, and n takes a tempco nt that the block runs showed was needed (``doc/model.rst``).
     - model bench (row model_agreement at tt, ss and ff); ``tests/model.test`` and
       ``tests/fit.test``
   * - 3
     - A warm-up of 32 reference cycles was shorter than the regulators' start-up at the slow corner.
     - high
     - WARMUP of 128 reference cycles with a ready flag. The settle bench prints both rings' times to
       1 % and 0.1 % and the warm-up margin of each ring, and the conversion bench starts from
       en rising. The 0.1 % test averages five reference periods (four sensor periods), because the
       tap noise jitters single periods by more than that: at ss the reference ring is within
       0.1 % 402 us after en at code 0 and 311 us at code 7, the sensor ring 625 us, which leaves
       the warm-up at least 102 us (settle bench at ss in the CI run of commit 9974926).
     - settle bench (ss), conversion bench at every corner
   * - 4
     - The level-shifter budget counted only static current.
     - medium
     - Level shifters end in a regenerative stage and are each loaded by one sg13g2 buffer.
       The power bench prints every block's current.
     - power bench (tt)
   * - 5
     - A short window could be lost in the sensor domain, and a stale returned window could raise done.
     - high
     - Two-flop synchronisers both ways, a new window only after the return reads low, done only after it
       falls, ncount 1 to 63 raised to 64, ncount 0 done at once.
     - ``make ctrl-cases`` (row ``ctrl_cases``). The self-checking bench around the model is not built yet.
   * - 6
     - en low in the middle of a conversion froze the counter, which then resumed with a wrong code.
     - medium
     - en low clears both domains asynchronously, released through the reset synchronisers.
     - ``make ctrl-cases``
   * - 7
     - The trim procedure needs f_ref at each code, and no port brought it out.
     - high
     - ``test`` input and ``ref_test`` output at f_ref/16.
     - ``make ctrl-cases``; the trim procedure takes f_ref at every code (``tests/trim.test``,
       ``doc/trim.rst``)
   * - 8
     - The trim procedure assumed the cold insertion first and accepted a garbled code.
     - medium
     - Readings keyed by temperature and code, ties to the lower code, rejection of bad readings.
     - ``tests/trim.test``: both insertion orders, ties, and every kind of bad reading, each
       rejected by a case; the code choice of the trim bench in ``tests/measure.test``
   * - 9
     - model_agreement on integer codes at Ncount 64 cannot reach 1 %.
     - high
     - The row judges the real ratio Ncount*f_sen/f_ref from whole-cycle periods.
     - model bench (row model_agreement)
   * - 10
     - A 0.5 mV regulation error between the regulators moves the ratio by more than the model's 1 %.
     - medium
     - The model uses each regulator's measured Va/Vb, and the budget is 0.2 mV differential.
     - model bench: the model takes each regulator's Va/Vb at every code from the block sweeps,
       within 0.003 % of them (``doc/model.rst``)
   * - 11
     - The error bench's CPU time was underestimated.
     - medium
     - The error bench fits the model to each sample's lean block runs and rates the model, with
       no whole-core transient. Each run takes 1.1 to 1.25 CPU minutes against 1.
     - CPU table in the README; ``signoff/pending`` (error-cost)

Second review
-------------

A second reading of the plan raised six more cases. Cases 1, 3 and 6 were checked with the shortest
run that could show them, and held for the plan. Cases 2, 4 and 5 concern parts that are not built
yet, and were judged from the plan alone; they hold for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the sensor at alpha 1.00 and single-device rings, the sensor ring only follows 1/Vb, so
       the ratio keeps about 0.3 %/K and the reference is flat near alpha 1.05, below the planned
       taps. Ideal-supply runs of a 5-stage ring gave 0.2 to 0.45 %/K at alpha 1.00.
     - high
     - The ring devices are stacks of three short transistors, whose threshold lies above the Vb
       diode's through the kit's reverse short-channel effect. The sensor then has 0.44 to
       0.62 %/K, and the flattest code falls inside the planned 1.07 to 1.21 range with codes to
       spare, so the taps and the Vb diode were kept.
     - ``make alpha-sweep``, sensitivity bench at every corner
   * - 2
     - The ratio code at the first insertion is needed before the alpha code is known, so a two-insertion
       trim cannot compute the words.
     - high
     - At each insertion the procedure records the ratio code at every alpha code together with
       f_ref, and computes the words from the two ratio codes of the kept code.
     - ``tests/trim.test`` (readings keyed by insertion and code, both orders); error bench
   * - 3
     - A start pulse of one tag clock is lost at f_ref of 100 kHz, and done stays high from the last
       conversion for two or three reference cycles.
     - high
     - Start edges and ncount are captured in flops clocked by start, and an unaccepted edge clears
       done at once.
     - ``make ctrl-cases`` (pulses at several phases and right after en), row ``ctrl_cases``
   * - 4
     - The error row leaves out the counter's quantisation, and no Ncount is set for trim or rated
       accuracy. At Ncount 64 one count is about 4 %, or 6 C.
     - high
     - Trim and rated accuracy at Ncount 1024 or more, words from code/Ncount, and the worst +-1 count
       applied to trim and measurement codes in the error bench.
     - error bench (rows temp_error and temp_error_stretch, 10 samples at each corner);
       ``tests/error.test``
   * - 5
     - No configuration checks the layout or runs the extracted rows, so a shorted divider tap in the
       drawn core would pass.
     - high
     - A configuration of kind analog for kadrix_core, with DRC, LVS and the three extracted rows.
     - ``signoff/kadrix_core.toml`` (drc, lvs, row core_alpha) and its planted divider-tap short
   * - 6
     - A restart soon after a window opens lets the sensor domain count on from the abandoned window,
       two counts high at f_ref/f_sen = 4.
     - high
     - The old window stays high until its return reads high, then falls, and the new window opens
       only once the return reads low.
     - ``make ctrl-cases`` (restart at six delays into the window, ratio 4), row ``ctrl_cases``

Review of the first circuit
---------------------------

The landed first circuit was read as a designer reads netlists and benches, and its simulation cost
was measured. No binding row was shown failing. Each finding below names the change and the run
that covers it now, or says plainly what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The whole circuit cost 1,035 accepted time points and about 3 CPU-seconds a reference
       period at tt, and ngspice's default tolerances stopped within microseconds.
     - high
     - A va pull-down while en is low, dividers of unit resistors, a sharper shifter, options that
       relax only the charge and truncation tolerances, and reltol 1e-3 with 0.1 us steps in the
       command benches' transients. On the extracted core the whole circuit takes about 980
       points a reference period at the configuration's options and about 470 in those
       transients (fixed-code decks at 35 C, README), and each point costs more because of the
       292 divider units. The 150-point target is not met.
     - ``make ring-ls`` at tt, ss and ff; CI's printed CPU time; ``signoff/pending``
   * - 13
     - The shifter's latch fought its limiter for the whole slow input edge, 92 to 740 fC a
       cycle against 100 fC.
     - medium
     - Three small va-domain inverters sharpen the edge before the latch.
     - ``make ring-ls``: 57 fC at tt, 50 fC at ss, 143 fC at ff (of it 52 fC leakage), so the ff
       corner is still over and stays in ``signoff/pending``
   * - 14
     - With en low the shifter's state was undefined, and 12.6 nA of idle current was only partly
       explained.
     - medium
     - The shifter takes en and clears its latch, so the output rests low. The power bench now
       takes the extracted core whole and prints its current and each shifter's and buffer's,
       with en high and low; ``make power-split`` prints every block's current from the
       schematic leaves.
     - power bench (tt), ``make power-split``, ``make ring-ls`` (collapsed-va current)
   * - 15
     - The stability bench fed the bench current through 1 GOhm alone, and loaded every code with
       code 4's ring.
     - low
     - Each code stepped in one transient, so that each gets its own averaged ring load, and the
       bench current comes through 10 GOhm and 100 fF.
     - stability bench (pm_ref, pm_sen)
   * - 16
     - The rings share vb, nbias and vdd, and their ratio passes 1/3 near 3 C at tt, where
       injection could lock it.
     - medium
     - None needed so far: stepped by 0.5 C from -0.5 to 5.5 C at tt, the ratio crosses 1/3
       between 2.0 and 2.5 C and stays within 0.015 % of a straight fit at every step, so it
       does not lock there (schematic core).
     - ``make injection``, ``doc/injection.rst``
   * - 17
     - The divider segments were not whole numbers of one unit, so the dividers could not be
       interleaved.
     - medium
     - Both dividers are 132 units of 0.7 um by 73.5 um, interleaved unit by unit in the drawn
       core. The taps give alpha of 132/(123 - 2*code), from 1.0732 to 1.2110.
     - ``signoff/kadrix_core.toml`` (lvs, row core_alpha), stability bench (Va/Vb at every code)
   * - 18
     - On the extracted core at ss the rings left their balance point 390 to 533 us after en (code
       0 and the sensor ring), so the code search, the fixed-code window and the settle bench no
       longer fitted.
     - high
     - The search steps down from code 7 and the ss windows are longer. The start cell of
       finding 19 then removed the late start.
     - settle bench on the extracted core; ``doc/failures.rst``

Review of the drawn core
------------------------

A reading of the drawn core, its benches and its simulation cost raised nine more cases. Each
names the change made and the run that covers it now, or the later part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The rings started only by amplifying noise from their balance point: on the extracted core
       at ss the reference ring at code 0 left it 533 us after en (settle 554 us against 500 us),
       and the seeded tap current that started them was about 19 times the amplitude of the
       stage's shot noise, so silicon would start later still, at a different time on each
       power-up.
     - high
     - A start cell in both rings: stage 1 is a NAND-type gate held by ``run``, so each ring is a
       static chain until the bias cell's timer, charged from the bench current, releases it
       (README, ring start).
     - settle bench on the extracted core: 258.6 us at ss, 203.7 us at tt and 142.9 us at ff
       (``signoff sim`` settle at each corner, commit f694c4f); ``make start-shift``
       for the frequency shift of the cell
   * - 20
     - The settle row was judged on the schematic core.
     - medium
     - The settle bench lists ``kadrix_core`` and ``kadrix_ls``, so it takes the drawn core and
       shifters extracted, with en pulsed low after a run and en rising with the supply.
     - settle bench (row settle)
   * - 21
     - The seeded tap current stayed on for the whole run, so it added jitter to every reading:
       the sensor's four-period means after 500 us wandered between -0.04 and +0.12 % at ss,
       which read as a slow tail of the warm-up.
     - medium
     - Removed from every bench; the start cell gives each run a defined start, so no bench
       needs noise to start a ring.
     - every bench's deck (no current source at a ring node); settle bench
       (``warmup_needed_periods``)
   * - 22
     - The schematic ring carried no estimate of the 5.5 to 6.8 fF of drawn wiring on each stage
       node, so the schematic ring ran about 30 % faster than the drawn one (144.2 against 101.8 kHz
       at tt, code 3).
     - low
     - An estimated 6 fF on every stage node of ``kadrix_ring``.
     - stability bench (schematic ring loads); ``make start-shift``
   * - 23
     - The core layout's track packer places the routes by a fixed order, so wire coupling
       between the rings, the dividers and the clocks is what the packer leaves, not a plan.
     - medium
     - None yet. The extracted netlist carries the drawn wiring's capacitance to the substrate
       and between nets (Magic, C only), and every row but stability is judged on it.
     - planned core routes, not built yet (``signoff/pending``, core-routes)
   * - 24
     - The sensitivity, supply and conversion benches hold code 3, the typical flattest code, at
       every corner and do not take the code that the trim keeps for a sample.
     - low
     - Code 3 is the code that the trim bench keeps at tt, ss and ff on the nominal core, and
       nine of ten mismatch seeds at tt. The error bench will take the kept code of each sample.
     - trim bench (kept code at each corner); error bench (the kept code of each sample)
   * - 25
     - The stability bench read each code's ring load 10 to 40 us after its step, from a start
       held by ``.ic`` that left the loop in another state, and en rising during the supply
       ramp was not run.
     - medium
     - The stability bench's ring run starts from zero through the start cell and reads each
       code over whole periods once the ring has settled; the settle bench runs en rising with
       the supply. The ``.ic`` start's other state is no state of the circuit but the 1 pS that
       ngspice leaves on every node after source stepping (``doc/simulation.rst``).
     - stability bench (pm_ref, pm_sen); settle bench (``settle_ramp``)
   * - 26
     - The shifter's latch flip, and now the start cell's release, each a regenerative flip in
       sub-threshold, make the simulator cut its step below 1 ns, so the whole circuit needs the
       configuration's tight options and CI costs several times its budget.
     - high
     - Not fixed. Six shifter redraws did not run at default tolerances, and with 3 fF in place
       of both shifters the core still stopped at the start cell's release at ss. Each loose deck
       that stops runs again tight.
     - ``doc/simulation.rst``; ``doc/failures.rst``; ``signoff/pending`` (simulation-cost,
       shifter-charge)
   * - 27
     - Every conversion paid a warm-up of 128 reference periods, sized when the rings started
       from noise while the regulators still settled, where the released rings need 5 to 9.
     - low
     - WARMUP of 32 reference periods. The start cell releases the rings once va has settled, and
       the mean of both clocks over a conversion window stays within 0.1 % after 5, 6 and 9
       periods at ss, tt and ff (code 7, ``signoff sim`` settle at each corner, commit f694c4f).
     - settle bench (row warmup_margin at every corner); ``make test`` (a start before ready)
