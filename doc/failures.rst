Design failures
===============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix
that was kept. Figures name the run that showed them.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Failure
     - Cause
     - Fix
   * - The sensor ring at alpha 1.00 had only 0.3 to 0.45 %/K, and the reference was flat near
       alpha 1.05 to 1.1 instead of 1.14 (ideal-supply runs of a 5-stage ring with single devices,
       tt, ss and ff, 0 and 70 C).
     - With single long devices the ring PMOS has the same threshold as the Vb diode, so at
       alpha 1.00 it simply mirrors the flat bench current and the frequency varies only as 1/Vb.
     - Each inverter's pull-up and pull-down is a stack of three short devices (PMOS L 0.8 um,
       NMOS L 0.2 um). The kit's reverse short-channel effect gives them a higher threshold than the
       Vb diode (L 5 um), so the ring current at alpha 1.00 rises with temperature. The sensor now
       has 0.55, 0.62 and 0.44 %/K at tt, ss and ff, and the reference is flat near alpha 1.12 at
       every corner (block runs with an ideal alpha*Vb supply).
   * - Tying the ring PMOS n-wells to vdd instead of va made the sensor tempco negative
       (-0.05 %/K at alpha 1.00, tt).
     - The body effect raises the ring PMOS threshold, but its own temperature coefficient cancels
       more than the gain.
     - Rejected. Ring PMOS bulks stay at va.
   * - A ring with minimum-width PMOS did not oscillate at ff, 70 C, with Va of 0.22 V.
     - The PMOS was too weak against the NMOS at the lowest supply, so the stage gain fell below one.
     - Balanced pull-up and pull-down stacks. The ring now runs at 0.219 V (ff, 70 C, alpha 1.00).
   * - The bias cell's disable pull-downs on vb and nbias (W 0.3 um, L 0.5 um) pulled vb down 16 mV at
       ff, 70 C, which cut the ff sensitivity to 0.06 %/K.
     - Off-state leakage of a long-channel NMOS in this kit is high when hot.
     - Minimum-size pull-downs (W 0.15 um, L 0.13 um), whose threshold is the highest.
   * - The regulator's static error drifted 0.41 mV from 0 to 70 C with a 5 um / 1 um pass device.
     - The pass gate rose close to the mirror node at ff, 70 C, and took the mirror out of saturation.
     - Pass device 2.5 um / 2 um, which keeps the drift to 0.17 mV at ff.
   * - The level shifter draws 740 fC per cycle at Va 0.25 V and 333 fC at ff, 70 C, alpha 1.00,
       against a budget of 100 fC (``benches/ring_ls.sp`` and block runs).
     - Its latch pull-downs took the slow ring edge straight on their gates, so they fought the
       current limiter for the whole sub-threshold edge.
     - Three small inverters on va now sharpen the edge before the latch, so the pull-downs switch
       in about 100 ns (``make ring-ls``: 57 fC a cycle at tt, 50 fC at ss, 143 fC at ff). The
       remainder is the charge of the six-device tail limiter, which empties into the falling node
       at each flip, and at ff 52 fC of leakage (17 nA). The ff figure is still over 100 fC.
   * - Whole-circuit transients stopped with "timestep too small" between 2 us and 700 us, on
       different nodes from run to run (power and conversion benches, all three corners).
     - Not fully found. It needs the level shifters together with the regulators. The inner nodes of
       the stacked ring devices and of the shifter's limiter stack carried only junction capacitance at
       nanoampere currents, and estimated wire loads there let the typical corner run at default
       tolerances, but not ss or ff. The kit capacitor's series resistance was ruled out.
     - Estimated wire loads of 0.5 to 2 fF (cap_cpara) on those inner nodes, every bench started from
       zero with uic and 2 us supply ramps, and ``abstol=1e-15 vntol=1e-7 chgtol=1e-17`` on top of
       gear integration, at two to three times the run time of the default tolerances.
   * - In CI the trim, sensitivity, settle and conversion runs did not finish inside their
       30 and 60-minute time-outs, and the whole run took 5402 s.
     - At the tight tolerances each ring period costs about 500 time points, most of them in the
       level shifter's latch flip and the buffer edges (a ring and shifter alone need 2500 Newton
       iterations a period against 100 for the ring). The benches simulated 600 us for each
       fixed-code point and 1450 us for each code search, three times the settling they need.
       Looser options were tried on the whole circuit and on a ring with its shifter, at tt, ss and
       ff, 0 and 70 C: ``reltol=1e-4`` alone, ``abstol=1e-15 chgtol=1e-17`` without ``reltol``,
       and an operating-point start with the rings kicked by ``.ic``. Each stopped with
       "timestep too small" in some run, and the operating point failed at ss with en low.
     - The options stay. Windows are now sized from settling runs: from zero, both rings are
       within 0.01 % of their final frequency by 280 us, and within 0.1 % 60 us after a code
       step (ss and tt, 0 C). Fixed points run to 500 us, the search holds each code for
       120 us, the settle bench stops at 1000 us and the power bench at 450 us. The stability
       bench averages the ring load over two periods in 260 us, which also ends the missing
       sensor measurement at ss. A cheaper level shifter is still open.
   * - At ngspice's default tolerances with gear, the ring with the present shifter and its
       buffer stopped with "timestep too small" on va_node at tt (29 us), ss (523 us) and ff
       (4.2 us) (``make ring-ls TOLERANCE=default``). The ring alone on the same 10 kOhm and 2 pF
       supply, started with 50 mV on its tap, also stopped at tt with a 1 us step limit and at ff
       with 0.5 us, and ran at every corner with 0.25 us.
     - Not fully found. Each stop came at a fast edge of the shifter or buffer, where the step
       was cut down to 6e-19 s, and the node that ngspice names changes from run to run.
     - The configuration's options (README) hold the Newton tolerances tight and relax only the
       charge and truncation tolerances, which ran the ring with its shifter at every corner and
       the whole circuit through 900 us at ss and ff.
   * - A trim bench spent 28 minutes between its code search and its fixed points, with no
       simulator running (``signoff sim`` trim, tt).
     - The waveform reader appended each sample by rebuilding its column list, which is quadratic
       in the 150,000 samples of a search transient.
     - The reader appends to one list a column; the same file now reads in 1.5 s.
   * - The conversion never raised done in CI, and ran on to its 6 ms end (conversion bench, all
       three corners).
     - ngspice ran in the project root, so d_cosim could not open ``./kadrix_ctrl.vvp`` and the
       logic had no inputs or outputs. Once fixed, the bench read the interruption by its own
       ``stop when`` as an early stop.
     - The bench starts ngspice inside its run folder, and fails only on an interruption without
       the stop condition. The tt run then gave codes 21 and 31 (``signoff sim``, conversion, tt).
   * - The stability bench stopped with "timestep too small" at ff, 253 us into its ring run.
     - That run relaxed reltol to 1e-3 for speed, which the whole circuit does not tolerate.
     - The ring run keeps the configuration's tolerances (73.7 and 71.0 deg at ff, CI run).
   * - A restart early in a window could leave the sensor domain counting on from the abandoned
       window, two counts high at f_ref/f_sen = 4.
     - The old window fell before its return had read high, so the sensor synchroniser never saw
       the gap.
     - kadrix_ctrl holds the old window until its return reads high, then waits for the return to read
       low before it opens the new one. A copy without this fails the restart checks of
       ``make ctrl-cases``.
   * - A start pulse of one tag clock (0.8 us) was lost, and done stayed high from the previous
       conversion for two or three reference cycles after start.
     - start was sampled only by the reference clock at 50 to 150 kHz.
     - kadrix_ctrl counts start edges in flops clocked by start itself, in a two-bit Gray code so
       that two quick edges cannot cancel. An unaccepted edge clears done at once.
   * - The first conversion bench ran both conversions at 27 C.
     - ``option temp`` was set before ``reset``, which reloads the deck's own temperature.
     - The bench resets first and then sets the temperature.
   * - The first drawn core failed DRC with 709 EXTB.b errors (``signoff run`` on
       ``signoff/kadrix_core.toml``, drc only).
     - The rhigh layers added to Magic's GDS were grown 0.18 um around each segment, which left
       0.12 um gaps between neighbouring segments, under the 0.31 um EXTBlock spacing.
     - ``layout/rhigh_layers.py`` closes the gaps after growing, so each resistor row has one
       EXTBlock and one nSD shape.
   * - A rebuilt core failed DRC and LVS, with every port shorted to the substrate (``make layout``
       run twice, then drc and lvs).
     - The script's ``load kadrix_core`` read the .mag left by the previous build and drew the new
       layout over it.
     - ``make layout`` removes the .mag files in ``build/layout`` before Magic runs.
   * - DRC found one Metal3 shape under the 0.144 um2 minimum area (drc of the core after the
       columns moved next to their nets).
     - A net whose channel terminal sat on its own column got a track of a single via.
     - Every track is drawn at least 0.6 um long.
   * - The first core ratio bench read alpha_ref 1.83 and alpha_sen 1.76 at tt (``signoff sim``
       of ``core_alpha`` on the schematic, Va and Vb averaged from 40 to 60 us, en rising with the
       supply), and with the level shifters as ring loads it had not finished after 15 CPU-minutes.
     - With en rising together with the supply, Va overshoots while the 5 nA tail current slews
       each pass gate, and the rings run fast through that overshoot. Vb also charges its 1 pF from
       the 5 nA bench current for about 100 us.
     - en rises at 10 us, so each pass gate starts off, and the ratios are read from 250 to 300 us.
       Each ring is loaded by the level shifter's input stage. The run takes about 1 minute on
       the schematic and reads 1.1275 and 0.9994 at tt.
   * - The same bench stopped at ss with "timestep too small" on ibias at 0.54 us (``signoff sim``
       of ``core_alpha`` at ss, ``method=gear reltol=1e-4``).
     - With en low during the supply ramp, the regulators and rings leave nodes that only leakage
       holds.
     - ``signoff/kadrix_core.toml`` uses the same tight tolerances as ``signoff/kadrix.toml``.
   * - The whole core with en low through the supply ramp stopped at default tolerances at
       20 us ("trouble with node ibias"), with the divider drawn as nine long rhigh segments (core
       transient at tt, en at 10 us, no shifters).
     - Not fully found. Splitting either the 8,017 um bottom segment or the 1,000 um Miller
       resistor into units made the same run finish, so the body capacitance that the kit's model
       lumps at the ends of a very long segment is the likely cause.
     - The dividers are strings of one 73.5 um unit, as the layout needs, and the core runs at
       default tolerances.
   * - With en low during the supply ramp, va charged to 0.51 V at 6 us and the rings ran until
       en rose (same run).
     - The long en pull-up on the pass gate could not follow the 2 us ramp against the Miller
       capacitor, so the pass device was on while en was low.
     - An NMOS on va, driven by an en inverter inside each regulator, holds va at vss while en is
       low. The rings now start only after en.
   * - The dividers built from 324 units of 30 um made every Newton iteration of the whole circuit
       2.4 times as costly as the nine-segment divider (core transient at tt, 150 us).
     - Each unit is one r3_cmc device of the kit with its own evaluation and nodes.
     - Units of 73.5 um, 132 to a divider, with alpha within 0.0032 of its design value; an
       iteration now costs 1.8 times the nine-segment divider's.
   * - At ss the reference ring at code 0 stayed at its balance point for 90 us after va had
       settled, and without any perturbation its start moved between 270 and 380 us from run to
       run (whole circuit from zero, en at 10 us).
     - ngspice's devices are silent in transient, and the slow start of va lets the ring follow its
       balance point; the ring's small-signal gain at ss, 0 C, code 0 is low, so numerical noise
       alone starts it late.
     - The benches add a seeded Gaussian current of 10 pA rms, held for 5 us, at each ring tap, an
       estimate of the tap stage's shot noise. The reference ring then starts about 265 us after
       en at ss, and the code search and fixed runs wait 400 us at ss.
   * - The first sharpening inverters of the new shifter, minimum devices of L 0.13 um, left
       sharp2 at 0.25 V while the ring tap rose at ss, 0 C (``make ring-ls CORNER=ss``).
     - The kit's reverse short-channel effect makes the shortest PMOS very weak: 2 nA at ss with
       0.41 V of drive, against 8 nA at L 0.5 um.
     - PMOS L 0.5 um against NMOS L 0.13 um, which balances the two within a factor of two at every
       corner.
   * - The shifter's latch pull-downs of W 1 um leaked 7.6 nA each at ff, 70 C, 1.3 V.
     - They were sized for the old slow edge, 30 times stronger than the tail limiter at ff.
     - W 0.15 um, L 0.5 um, still ten times the tail at ss and ff, leaking 3.3 nA.
   * - The ring with its shifter stopped with "timestep too small" at ss, first naming the en node
       (``make ring-ls CORNER=ss``).
     - Not fully found. It followed a PMOS on latch_b whose gate was en.
     - That PMOS is gone; the cross-coupled PMOS pulls latch_b high through the tail while en is
       low, and the NMOS on latch holds the output low.
   * - The option set with chgtol 1e-15 stopped with "timestep too small" 672 us into a
       whole-circuit run at ss ("trouble with node ibias").
     - Not found.
     - chgtol 1e-16 with trtol 2, which ran the same case through 900 us; its ring frequency is
       within 0.02 % of the tight options at every corner (``make ring-ls``).
   * - The extracted reference ring ran about 2.5 times slower than its schematic, and the code
       search found only one period in a 75 us window (``signoff sim`` trim at tt on the
       extracted core, first layout).
     - The ring stage nodes of the reference ring carry 25 to 38 fF of wiring, half of it to
       their neighbours, against about 16 fF on the sensor ring, because the stage outputs run
       through the shared routing channels.
     - Each stage node now rises on a Metal2 column over its drain and is strapped to the next
       stage's gates inside the ring row, in the stage order 1 5 2 4 3 so that no link passes more
       than one stage, and both rings are drawn from one plan. Every ring node carries 5.5 to
       6.8 fF, and the rings agree within 2 % (``signoff extract``). ``signoff/kadrix.toml`` now
       simulates this extracted core.
   * - drc failed M3.d and M4.d (minimum area) on the ring via stacks of the reworked rings.
     - Pads of 0.3 um left the Metal3 and Metal4 shapes under 0.144 um2.
     - Pads of 0.4 um.
   * - When en rose during the supply ramp, va overshot to about 0.75 V and the rings ran far
       above their frequency, so a 150 us run took many minutes (power bench with en at 1 us).
     - The OTA and the Miller capacitor start from the ramp with the pass gate low.
     - The start cell holds both rings static until the timer releases them, and the settle bench
       runs this case: with en rising with the supply, the reference and sensor rings are within
       1 % of final 161 and 157 us after en at tt, 198 and 238 us at ss, and 131 and 126 us at
       ff (``signoff sim`` settle at each corner, commit f694c4f). va itself was not plotted
       again.
   * - The stability bench at ss found no unity-gain crossing at six of the eight codes, because
       its operating point put vb at 151 mV and va at 0.75 V (CI run of commit 0551367), and
       with 1 GOhm behind the bench current it still failed at codes 3, 4 and 6 (vb at 58 mV).
     - The rings, cut off from va through 1 TOhm for the loop gain, floated at their balance point,
       where the ring and its shifter have a huge loop gain; gmin and source stepping failed, and
       ngspice fell back to a 10 us transient operating point that had not settled. A longer
       transient operating point (optran) settles, but fails at 5 us steps.
     - Each cut-off ring is parked at vss through 1 MOhm for the loop gain. The operating point
       then converges by gmin stepping at every code, with the bench current behind 10 GOhm and
       100 fF as in the other benches: pm_ref and pm_sen 76.3 and 75.0 deg at tt, 78.1 and
       77.5 deg at ss, 73.1 and 71.2 deg at ff (``signoff sim`` stability at each corner).
   * - Looser simulator options stopped the fixed-code run at tt with "timestep too small" in the
       middle of the run: chgtol 1e-15 with trtol 7 at 207.8 us, and with abstol 1e-12 and
       vntol 1e-6 at 142.9 us (README, simulator options).
     - Not found. Each stop names a high-impedance node: ibias, en, or the reference node of a
       transistor current sink tried in place of the ideal 5 nA source; the step is cut to
       6e-19 s while the reference shifter's input inverters are in mid-edge, and the failed
       Newton steps drive rhigh units past their vmax. Removing the tap noise, removing the
       100 fF on ibias or raising it to 1 pF, a gmin of 1e-15, a transistor current sink, itl4
       of 50 or 200 (the same stop time), rshunt of 1e12 or 1e14 and cshunt all still stopped;
       only 1 GOhm instead of 10 GOhm on ibias ran through.
     - Not fixed. The configuration keeps its tighter options (pending simulation-cost).
   * - At ngspice's default tolerances with gear, the fixed-code run at tt stopped with
       "timestep too small" (ibias) at 138.5 us, as the first ring edges reached the shifters, after
       only 402 time points. chgtol 1e-15 with trtol 7 stopped the same deck at tt (155.5 us,
       ibias) and at ss (262.8 us, en), and ran through at ff (300 us runs of one deck at each
       corner, code 3, outside the project).
     - The shifters. The same run with each ring tap loaded by 3 fF instead of its shifter ran
       through at default tolerances, 1,097 points in 300 us. On ``make ring-ls`` at tt with
       default tolerances, the ring with only the shifter's three va-domain inverters ran (30
       points a period); adding a mirror shifter with its pull-down and enable stopped it on va_node.
       In a finer bisection a plain mirror into its pull-down still ran, while a vdd node that
       floats when its driver turns off, or a pull-down against a current-limited keeper, stopped
       it.
     - Not fixed yet (pending shifter-charge and simulation-cost). The redraw below did not
       cure it.
   * - Redrawn shifters with a self-cutting mirror (Wilson type) in place of the latch drew 104 fC a
       cycle at tt and 194 fC at ff, stopped at ss even with the tight options, and stopped within
       50 us at every corner with default tolerances (``make ring-ls`` on test copies; the best of
       six variants). A plain mirror shifter drew 200 fC at tt.
     - The mirror's static current while the tap is high, a fight between the pull-down and the
       mirror while the va-domain edges of the true and complement inputs are apart (q held at
       0.78 V with about 5 uA at va 0.25 V), and vdd nodes left floating when their driver turns
       off. Where a variant ran at default tolerances, small changes (N2 from W 0.15 to 0.3 um)
       stopped it again; 10 fF on each va-domain node let two stopping cases run. On the latch
       shifter, 5, 10 or 20 fF on its three va-domain nodes ran at default tolerances at some
       corners and stopped at others (tt, ss and ff, one run each).
     - Rejected. The latch shifter stays (57 fC at tt, 143 fC at ff).

   * - On the extracted core at ss (0 C, 1.1 V) the reference ring at code 0 left its balance
       point 533 us after en, and the sensor ring 390 us after it, where va had settled by
       about 200 us; at code 7 the reference left it at 239 us. The code search read code 0 at
       325 to 400 us and would have found no edges, the fixed-code window held only two sensor
       periods, and the settle bench stopped with too few sensor edges (``signoff sim`` settle at
       ss on the extracted core; a fixed-code deck at ss outside the project).
     - The rings start only by amplifying the seeded tap noise from their balance point, where
       their gm per unit of capacitance is tiny: kicked once from the operating point at ss, each
       e-fold of the growth took 117 us at code 0, 43 us at code 7 and 195 us for the sensor ring
       on the extracted core, 1.34 to 1.40 times as long as on the schematic, the same factor as
       the running frequency (101.8 against 144.2 kHz at tt). The drawn wiring adds 5.5 to 6.8 fF
       a stage node. Code 0 starting after the sensor ring came from the noise seed: with two
       other seeds it started first, at 259 and 292 us (runs outside the project).
     - The code search steps down from code 7, and the ss windows were made longer. Then a start
       cell in both rings (README, ring start) held each ring as a static chain until the bias
       cell's timer released it, 96, 145 and 177 us after en at ff, tt and ss, and the settle
       bench took the extracted core: 258.6 us at ss against 500 us (``signoff sim`` settle at ss,
       commit f694c4f).
   * - At reltol 1e-3 with 0.1 us steps the settle decks stopped with "timestep too small"
       (ibias): at ss the code 7 deck at 193.8 us, at the start cell's release, the code 0 deck at
       713.2 us and the deck with en rising with the supply at 839.2 us; at tt the code 0 deck at
       757.0 us, at the release after the 5 us pulse of en (``signoff sim`` settle at ss and tt,
       commit f694c4f, twice with the same stops at ss). At ngspice's default tolerances a
       code 7 deck at tt stopped at 160.7 us with KLU and 161.6 us with Sparse 1.3, at the
       release, with 584 warnings of r3_cmc units driven past vmax (test decks outside the
       project).
     - The release is a regenerative flip in sub-threshold: the timer node rises at 1.3 nA into
       0.49 pF, the threshold inverter of L 2 um turns slowly, and the snap PMOS then throws
       ``run`` to vdd. In a trace at the configuration's options the steps fell below 1 ns through
       the flip, and the default-tolerance run stopped as the inverter's output began to fall.
       With 3 fF in place of both shifters the ss code 7 deck stopped at the release all the
       same, so no shifter redraw alone makes the loose options pass at ss. The stops at ss away
       from a release were not traced.
     - Not fixed. The settle bench's ss decks start at the configuration's tolerances, and every
       other loose deck that stops runs again tight (``doc/simulation.rst``; ``signoff/pending``,
       simulation-cost).
   * - With KLU set for every simulation, the stability deck's first operating point at tt failed
       gmin and source stepping ("singular matrix" on an rhigh unit's inner node) and fell back to
       a transient operating point, and its ring run had not ended after 37 minutes, where the
       whole deck took about 17 minutes with Sparse 1.3 in CI (``signoff sim`` stability at tt).
     - Not found. Sparse 1.3's source stepping converges on the same deck.
     - KLU is set only by the whole-circuit transient decks (command benches and power decks), and
       the stability deck keeps Sparse 1.3.
   * - CI of the extracted core did not finish inside two hours on the machine that checks each
       change, where it took 106 minutes on 8 cores here (794 CPU minutes, commit 434b3b4). The
       conversions alone took 235 CPU minutes, each of their runs about 40.
     - About 980 time points a reference period at the configuration's options, two thirds of
       them within 100 ns of a clock edge (the shifter's latch and the buffer), and 12 ms of CPU a
       point on the extracted core. The sensitivity bench also repeated the trim bench's code
       search, and the trim bench ran fixed points at 0 and 70 C that the search had already
       read within 0.1 %.
     - The fixed-code and conversion decks set reltol 1e-3 (470 points a period; f_ref within
       0.09 % at tt, 0.02 % at ss and 0.14 % at ff of the configuration's options, fixed-code
       decks at 35 C outside the project) with steps of 0.1 us at most, and a deck that stops
       early all the same starts again at once at 1e-4. The sensitivity bench holds the typical
       code, and the trim bench reads the kept code at 0 and 70 C from its search and runs one
       fixed point at 35 C.
   * - At reltol 1e-3 the code searches at 0 C stopped with "timestep too small" at ss
       (1454.4 us) and ff (827.8 us), and the ff conversion at 70 C at 354.5 us, each rerun at
       1e-4 costing the whole deck again (CI run of commit 9a76858, stopped after 50 minutes for the
       next commit). The ss search had also
       stopped at 278.5 us with 0.5 us steps (``signoff sim`` trim at ss).
     - Not found. Both searches stopped during code 0, the lowest va, where the shifter's latch
       takes the smallest input swing; none of the 21 fixed-code decks at code 3 stopped.
     - The code searches and the settle bench, which take code 0, run at the configuration's
       tolerances from the start.
   * - Every "timestep too small" stop named ibias or en, whatever the change tried near them.
     - ngspice's convergence test (NIconvTest) names the first node, in the order the deck
       created them, that moved by more than its tolerance; ibias and en are the first free
       nodes of every deck. In a fixed-code run at default tolerances (tt, 35 C, extracted core)
       the stop came as the reference shifter's first inverter took the ring's first edge with a
       0.48 us step, and every smaller step failed after it.
     - Not fixed. At default tolerances a step limit of 0.1 us ran that deck at tt (125 points a
       period, f_ref 0.23 % low), and 0.05 us ran it at ss, but the ff deck still stopped with
       limits of 0.1, 0.05 and 0.025 us. Only the tight charge, current and voltage tolerances
       with trtol 2 ran at every corner, with reltol 1e-4, or 1e-3 and a 0.1 us step limit
       (table in the README).
   * - The stability bench read each code's ring load 10 to 40 us after the code step, from an
       operating point with both taps held at 0 by ``.ic``. At tt, code 7 ran at 225.4 kHz
       against 237.0 kHz settled, and code 0 at 94.70 against 93.58 kHz (schematic core, runs
       outside the project).
     - The regulator settles after a code step with a time constant near 15 us, so a 40 us hold
       never settled. The ``.ic`` start leaves both regulators' OTA offset 0.28 mV higher, with
       ibias 30 uV lower, for the whole run. No node of the circuit keeps that state: its
       operating point needed ngspice's source stepping, which leaves 1 pS from every node to
       ground for the rest of the run, and about 40 pA of it flows out of the rhigh nodes of the
       Miller zero resistor on each OTA's output (``doc/simulation.rst``).
     - The ring run starts from zero and the start cell releases the rings (106, 155 and 187 us
       at ff, tt and ss). Each code is read from 60 us after its step over whole periods, within
       0.1 % of final. pm_ref and pm_sen came to 76.50 and 75.11 deg at tt, 78.22 and 77.50 deg
       at ss, and 73.55 and 71.70 deg at ff (``signoff sim`` stability at each corner, schematic
       ring without the stage-node estimates), for 18.7, 10.5 and 36.9 CPU minutes against 8.7,
       4.9 and 14.8 before.
   * - In the CI run of commit 8b16970 the stability bench gave no phase margin at ss: the
       reference ring ran fewer than two whole periods inside the holds of codes 0, 1 and 6, so
       those codes had no ring load and their loop gain never crossed unity.
     - The holds were sized on the ring without the stage-node estimates. With 6 fF of wiring on
       every stage the ring at ss runs periods of 29.4 us at code 0 down to 7.7 us at code 7, and
       the first edge after the 60 us settle can come nearly a period late, so the read windows
       after the settle, 78 us at code 0, 65 us at code 1 and 25 us at code 6, held fewer than
       three periods.
     - Each hold is now 60 us plus 3.3 ring periods at ss, and the ring run ends at 1,125 us in
       place of 1,035 us.
   * - With the Miller capacitor left out of the regulator (the planted fault), the stability
       bench printed no phase margin at tt: the start cell never released the rings, so the ring
       run gave no ring load, and the loop gain then found no unity-gain crossing (``signoff
       sim`` stability at tt on a patched copy).
     - The bench took each ring load from the closed loop, so a regulator that cannot settle left
       nothing to measure. A bench that cannot run is no catch of an unstable loop.
     - The bench now reads each code's va from operating points, runs both rings with their
       shifters from a source at those va, and loads each regulator with its ring's averaged load
       for the AC analysis. pm_ref and pm_sen came to 76.19 and 74.81 deg at tt, 77.91 and 77.19
       deg at ss and 73.20 and 71.31 deg at ff, within 0.03 deg of the closed-loop bench, for
       1.6 CPU minutes at ff against 17.6, and 3.0 at tt with the ring run tight against 12.2.
       With the fault
       it reads pm_ref -17.7 deg and pm_sen 7.1 deg at tt (``signoff sim`` stability at each
       corner).
   * - The chip model's reference ring, fitted over codes 0 to 7 at 0, 35 and 70 C, missed its
       block runs by up to 1.5 %, and the first model bench at tt read the ratio 3.2 % off the
       extracted core at 0 C (``signoff sim`` model and model_blocks at tt and ff).
     - The ring equation bends in Va more than its exponential does over +-6 % of va, and the
       reference ring's slope factor falls with temperature (1.58 at 0 C and 1.50 at 70 C at
       tt), which a constant n cannot follow.
     - The block runs hold each ring in a band of 0.98 to 1.02 of its operating va, the
       reference around code 3, and the ring equation takes n*(1 + nt*(T - 27 C)). The held-out
       runs at 50 C then lie within 0.36 % (tt), and the model bench reads the ratio within
       0.124, 0.282 and 0.043 % of the extracted core at tt, ss and ff (make model-params).
   * - The temperature sweeps of the regulators at ss fell back to source stepping at code 2,
       and the lean sweep of one mismatch sample at ss failed gmin stepping at code 5 (``signoff
       sim`` model_blocks and error at ss).
     - ngspice gives each sweep point 50 iterations (itl2). Past them it steps gmin, and then
       the sources, whose shunt then stays on every node and moved va by 0.15 % for the rest of
       the sweep. The regulators also have a second state with va near 0.75 V, which a sweep
       started from another code's solution found once.
     - The 5 C sweeps allow 500 iterations a point and the 35 C sweeps of the lean plan 200.
       The nominal sweeps then converge with no source stepping at tt, ss and ff.
   * - In a run of the error bench on 30 mismatch samples, 7 of the 30 ss samples stopped in the
       lean sweep (samples 3, 5, 13, 25, 27, 28 and 29): even alone, code 0, or code 1 in one of
       them, found no first operating point by gmin stepping. None of the 30 tt samples and none
       of the 16 ff samples run stopped (``make error-spread``, stopped after those).
     - Not found. ngspice warns that the sensor regulator's rhigh units exceed their vmax
       during the failed iterations.
     - A code that still needs stepping alone is swept again from a nodeset of every node of an
       operating point that may step the sources, in 5 C steps. It then converges with no
       stepping. Such a sample takes 5 to 7 CPU minutes where the others take about one
       (samples 3 and 5 at ss, ``signoff sim`` error), and a sweep that still needs stepping
       fails the run. Seeds 23, 25, 26, 27, 28 and 29 of 30 at ss still stop: one code each
       failed gmin stepping in the sweep from every node as well. Seeds 11, 26 and 28 of 30 at
       ff stop in the ring deck at 70 C, which ended before its periods even when run again
       longer ("short run"). The ten seeds that CI runs at each corner all run through
       (``make error-spread`` on the bench of commit eb31daa, ``doc/temp_error.rst``).
