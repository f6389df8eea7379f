Simulator options
=================

This page gives the options at which each simulation of the whole circuit runs, the looser sets
that were tried, and where each stopped. You find the run behind each figure beside it. Runs
marked "outside the project" were made by hand on decks copied from a bench's run folder.

Options in use
--------------

The configuration sets the options below for every simulation; signoff adds the seed and one
thread. The transient decks of the command benches then set klu, the loose decks also reltol
1e-3 with steps of at most 0.1 us, and the power decks set klu.

.. list-table::
   :header-rows: 1

   * - Option
     - Value
     - Why
   * - klu
     - whole-circuit transients
     - the KLU sparse solver in place of Sparse 1.3, set by each transient deck of the command benches and by the power decks rather than by the configuration. On the fixed-code deck at tt (code 3, 420 us, four decks side by side, outside the project) it took the same time points to within 0.01 % and gave f_ref within 0.0002 %, with 11 % less CPU on the schematic core (238 s against 267 s) and 35 % less on the extracted core (263 s against 408 s). The stability deck keeps Sparse 1.3: with KLU its first operating point failed gmin and source stepping ("singular matrix" on an rhigh unit's inner node) and fell back to a transient operating point, where Sparse 1.3's source stepping converges. The kit's start-up file warns that KLU does not yet serve every simulation.
   * - method
     - gear
     - the trapezoidal rule stopped with "timestep too small" on a ring alone at tt, and with reltol 1e-3 on the extracted core
   * - reltol
     - 1e-4, and 1e-3 in the fixed-code, code search and conversion decks
     - Newton convergence. The fixed-code decks (trim at 35 C, sensitivity, supply), the bracketing code searches and the conversion decks set 1e-3 with steps of at most 0.1 us, which halves the time points (table below). A deck that stops early all the same starts again at once as NAME_tight at 1e-4 with steps of up to 0.5 us, and the bench log says so. The full code search of ``make alpha-sweep``, where 1e-3 stopped the ss and ff searches during code 0, the settle bench's ss decks, where it stopped all three, and the stability and power decks keep 1e-4 (``doc/failures.rst``).
   * - abstol
     - 1e-15
     - the rings and bias legs run at nanoamperes
   * - vntol
     - 1e-7
     - sub-threshold swings of 0.22 to 0.5 V
   * - chgtol
     - 1e-16
     - charge truncation tolerance; 1e-15 took a third fewer time points but stopped once at ss, and 1e-17 took 4 % more
   * - trtol
     - 2
     - with chgtol 1e-16, ring frequencies within 0.02 % of chgtol 1e-17 at tt, ss and ff (``make ring-ls``)
   * - xtrtol
     - 2
     - conversion bench only, so that the XSPICE bridges keep trtol at 2

Options of each bench
---------------------

No option set looser than the configuration's runs every deck at every corner (next sections).
You therefore find each bench at the loosest set that its own decks ran through: "loose" is
reltol 1e-3 with steps of at most 0.1 us, "tight" the configuration's options with steps of up
to 0.5 us. A loose deck that stops with "timestep too small" starts again at once as NAME_tight,
and the bench log says so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Decks
     - Options
     - Why
   * - trim
     - code searches at 0 and 70 C
     - loose, tight on a stop
     - the bracketing searches ran through loose at every corner (CI run of commit 33a3470);
       they read codes 2 to 4 first and code 0 only where the crossing lies there. Loose stopped
       the ss and ff searches of all eight codes during code 0 (CI run of commit 9a76858), so the
       full search of ``make alpha-sweep`` starts tight
   * - trim, sensitivity, supply
     - fixed-code decks
     - loose, tight on a stop
     - the ss sensitivity decks at 30 and 40 C ran through loose (``signoff sim`` sensitivity at
       ss, commit f694c4f); the supply deck at 1.3 V at ss stopped loose at 302 us and ran again
       tight (CI run of commit 8b16970)
   * - conversion
     - both conversions
     - loose, tight on a stop
     - no stop in the CI run of commit cce9fc8, before the start cell; with it, the tt conversion
       at 0 C stopped loose at 752.8 us and ran again tight (``make conversion``, commit 3c16fa3,
       and the CI run of commit 8b16970, where the loose try cost 10.0 CPU minutes)
   * - settle
     - tt and ff
     - loose, tight on a stop
     - the decks that these corners keep (code 7, and en rising with the supply) ran through
       loose; the tt code 0 deck, now run at ss alone, stopped at the release after the pulse
       of en, which only the ss code 0 deck now holds
   * - settle
     - ss
     - tight
     - loose stopped all three decks (``doc/failures.rst``)
   * - stability
     - ring run and loops
     - the configuration's, Sparse 1.3
     - KLU failed the first operating point; ``benches/stability.tcl`` fits the code holds to
       the process and runs the deck as it stands
   * - power
     - both decks
     - the configuration's, KLU
     - no looser set was tried on them

Loose against tight at tt
-------------------------

One deck, run twice outside the project: the extracted core and shifters with the start cell, code
3, tt, 27 C, en rising at 10 us, to 600 us, made from the settle bench's tt deck of commit f694c4f.
Both clocks are read from their rising edges over 300 to 600 us (29 reference and 11 sensor
edges), and the points are the accepted time points in that window.

.. list-table::
   :header-rows: 1

   * - Options
     - Points per reference period
     - f_ref
     - f_sen
     - CPU for 600 us
   * - tight
     - 1,053
     - 98.4356 kHz
     - 38.2167 kHz
     - 392 s
   * - loose
     - 515
     - +0.053 %
     - -0.0005 %
     - 252 s

The loose options read f_ref 0.053 % high, more than the 0.01 % that would let them stand for
the tight ones everywhere; the ratio f_sen/f_ref reads 0.054 % low. The rows compare readings
of one bench, which mostly share one option set, so the shift cancels in a row except where the
two readings ran at different options, as when one deck of a pair ran again tight. This stands
in ``signoff/pending`` (simulation-cost).

Looser sets tried
-----------------

Looser options were tried on the trim bench's fixed-code deck at 35 C (code 3, extracted core)
from the CI run folders of commit 434b3b4, at each corner, outside the project, and on the ss code
search at 0 C that stopped in a ``signoff sim`` trim run at reltol 1e-3 (run to 700 us). Points per
reference period and both frequencies are read over the fixed window (240 to 420 us at tt, 400 to
760 us at ss, 240 to 400 us at ff); frequencies are given against the configuration's options.
Up to eight runs shared the machine, so CPU seconds compare only roughly.

.. list-table::
   :header-rows: 1

   * - Options changed from the configuration
     - Corner
     - Points per reference period
     - f_ref
     - f_sen
     - CPU
   * - none
     - tt
     - 977
     - 101.528 kHz
     - 41.184 kHz
     - 302 s
   * - reltol 1e-3
     - tt
     - 472
     - +0.088 %
     - +0.020 %
     - 186 s
   * - reltol 1e-3
     - ss
     - 483
     - +0.017 %
     - -0.009 %
     - 202 s
   * - reltol 1e-3
     - ff
     - 466
     - +0.139 %
     - +0.036 %
     - 347 s
   * - trapezoidal rule
     - tt
     -
     - +0.000 %
     - +0.000 %
     - 262 s
   * - default tolerances, steps of 0.1 us at most
     - tt
     - 125
     - -0.229 %
     - -0.054 %
     - 68 s
   * - default tolerances, steps of 0.05 us at most
     - tt
     -
     - -0.127 %
     - -0.010 %
     - 78 s
   * - default tolerances, steps of 0.05 us at most
     - ss
     -
     - -0.033 %
     - +0.004 %
     - 121 s
   * - default tolerances
     - tt, ss, ff
     - stopped at 143.8, 223.3 and 98.8 us
     -
     -
     -
   * - default tolerances, steps of 0.1, 0.05 or 0.025 us at most
     - ff
     - stopped at 113.0, 160.5 and 195.5 us
     -
     -
     -
   * - default tolerances with trtol 2, or with reltol 3e-4, steps of 0.1 us at most
     - tt
     - stopped at 230.5 and 288.8 us
     -
     -
     -
   * - reltol 1e-3 with trtol 7, with chgtol 1e-15, or with the trapezoidal rule
     - tt
     - stopped at 149.2, 143.9 and 149.1 us
     -
     -
     -
   * - reltol 1e-3
     - ss, code search at 0 C
     - stopped at 278.5 us
     -
     -
     -
   * - reltol 1e-3, steps of 0.2 us at most
     - ss, code search at 0 C
     - stopped at 262.1 us
     -
     -
     -
   * - reltol 3e-4
     - ss, code search at 0 C
     - stopped at 334.1 us
     -
     -
     -
   * - reltol 1e-3, steps of 0.1 us at most
     - ss, code search at 0 C
     - ran to 700 us, 13 % more points than steps of up to 0.5 us
     -
     -
     - 321 s
   * - reltol 1e-3, steps of 0.1 us at most
     - ss and ff code searches at 0 C to their end (CI run of commit 9a76858)
     - stopped at 1454.4 and 827.8 us, during code 0
     -
     -
     -


A third of the time points are rejected for truncation error at reltol 1e-3 (6,690 of 20,582
at tt), and an itl4 of 30 left the accepted and rejected points unchanged. Every stop is
"timestep too small" naming ibias or en, which are only the first free nodes of each deck, and
every one came between 98 and 335 us, as the rings started; where the stops come from is in
``doc/failures.rst``. With reltol 1e-3 CI pays about 470 points per reference period, against the
target of 150 (pending simulation-cost). The 292 divider units cost
about a quarter of the CPU: a deck of the schematic core to 230 us took 83 s, and 62 s with each
unit swapped for a plain resistor in a test copy.

The start cell's release
------------------------

The start cell releases each ring through a regenerative flip in sub-threshold: the timer node
rises at 1.3 nA into 0.49 pF, a threshold inverter of L 2 um turns slowly, and a snap PMOS then
throws ``run`` to vdd. The simulator cuts its step below 1 ns through the flip, and the loose and
default sets stop there at some corners, with or without the shifters.

.. list-table::
   :header-rows: 1

   * - Options
     - Deck
     - Result
   * - loose
     - settle, ss, code 7
     - stopped at 193.8 us, at the release
   * - loose
     - settle, ss, code 0
     - stopped at 713.2 us
   * - loose
     - settle, ss, en rising with the supply
     - stopped at 839.2 us
   * - loose
     - settle, tt, code 0
     - stopped at 757.0 us, at the release after the 5 us pulse of en
   * - loose
     - settle, tt, code 7, and en rising with the supply; ff, every deck
     - ran through
   * - loose
     - settle, ss, code 7, 3 fF in place of both shifters (outside the project)
     - stopped at the release
   * - default tolerances, KLU
     - code 7, tt (outside the project)
     - stopped at 160.7 us, at the release
   * - default tolerances, Sparse 1.3
     - the same deck
     - stopped at 161.6 us, at the release

The settle decks are ``signoff sim`` settle runs at each corner on commit f694c4f; the ss stops
came at the same times in two runs.

Starts from an operating point
------------------------------

Every bench starts from zero with uic. A start from an operating point, with one stage node of
each ring held at 0 by ``.ic``, read f_ref 0.90 % and f_sen 0.66 % fast for the whole run at tt
(code 3, 27 C, schematic core). No node of the circuit holds that state. The operating point fell
through dynamic gmin stepping and true gmin stepping to source stepping, which failed too, and then
to the transient operating point. After that path ngspice keeps a conductance of gmin, 1 pS, from
every node to ground, internal device nodes included, for the whole transient. The runs below were
made outside the project on the bench fixture of ``scripts/kadrix_sim.tcl`` at reltol 1e-3 with a
0.1 us step limit, and read both clocks over 400 to 600 us against the start from zero.

.. list-table::
   :header-rows: 1

   * - Start
     - f_ref
     - f_sen
     - What it shows
   * - operating point, en high, ring outputs held at 0
     - +0.899 %
     - +0.664 %
     - the operating point ended in source stepping and the transient operating point
   * - the same, with 1 pA into 1 TOhm on a spare node
     -
     -
     - the probe read 0.21 V, not 1 V, so 1.0 pS loads every node
   * - the same, with source stepping left out (``optran 0 0 0 10n 10u 0``)
     - +0.004 %
     - +0.000 %
     - no shunt
   * - operating point with en low, en rising at 10 us
     - -0.001 %
     - +0.000 %
     - solved by dynamic gmin stepping, no node differs by 0.1 mV
   * - from zero, 2 ms
     - -0.003 %
     - +0.001 %
     - over 240 to 420 us against 1 to 2 ms; no drift after 300 us

The input currents match the shunt: en feeds 14 nodes at 1.2 V and drew 16.8 pA more, and trim0
and trim1 drew 14.4 and 9.6 pA more. A DC operating point of the bias cell and both regulators
with 1 pS forced on every node moves both OTA offsets by +0.28 mV and ibias by -30.1 uV, as the
whole run did. Almost all of it flows from the rhigh nodes of the 14-unit Miller zero resistor,
which sit at 0.92 V on the OTA's output. All 48 operating points of the stability bench converge
by dynamic gmin stepping (its logs at tt, ss and ff in the CI run of commit 33a3470), a path that
does not leave the shunt. If you start a deck from an operating point, check that its log shows neither
source stepping nor a transient operating point.

Cost of a CI run
----------------

CI is budgeted at 150 CPU minutes as ``.ci/run`` prints them, and at 220 once the model, the
error bench and the planted faults run in it, because a machine that checks a change may have
only 2 cores. Each row below is a clean-clone CI
run on 8 cores with an empty HOME, and the CPU minutes are those of its children.

.. list-table::
   :header-rows: 1

   * - Commit
     - What changed the cost
     - Wall time
     - CPU minutes
   * - cce9fc8
     - reltol 1e-3 with 0.1 us steps on the fixed-code and conversion decks, KLU, the bracketing
       code search
     - 72 min
     - 508
   * - 2703057
     - the start cell, so that no run waits for a ring to leave its balance point; WARMUP cut
       from 128 to 32 reference periods; the stability deck's longer holds
     - 72 min
     - 476
   * - 33a3470
     - the code searches start loose; the stability holds and the fixed-code windows fit each
       process; en is pulsed low at ss code 0 alone; the supply slope comes from three decks
     - 52 min
     - 295
   * - eb31daa
     - the stability bench runs the rings from a source at each code's va in place of the whole
       loop (38.9 to 5.9 CPU minutes); the typical conversion at 0 C starts tight; the model and
       error benches and both planted circuit faults are added (59.0, 51.1, 4.6 and 40.8 CPU
       minutes); the machine was shared with a 30-seed error run for most of the run
     - 77 min
     - 505

The cuts of commit 33a3470, per bench and in CPU minutes of the two CI runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - 2703057
     - 33a3470
     - Cut
   * - trim
     - 83.0
     - 38.6
     - the searches ran loose at every corner (ff search decks 963 and 979 s tight, 422 and 427 s
       loose); the ff window of the 35 C deck ends at 300 us, not 400
   * - stability
     - 96.2
     - 38.9
     - runs of 905 us at tt and 725 us at ff in place of 1,125 us
   * - settle
     - 118.2
     - 66.7
     - the code 7 decks end after the warm-up test, without the pulse of en and the ten sensor
       periods after it; the ss code 0 deck keeps the pulse
   * - supply
     - 58.2
     - 31.8
     - three decks in place of four; windows ending at 350 us at tt and 300 us at ff
   * - sensitivity
     - 33.6
     - 19.9
     - the same windows
   * - conversion
     - 104.4
     - 88.0
     - none; the tt deck at 0 C stopped loose at 752.8 us in both runs and ran again tight

What is left is the circuit's own cost. The conversions run from en through the start cell's
release, 32 warm-up periods and 64 window periods at each end of the range, and the ss settle
decks, which stop loose, run tight for 41 CPU minutes. No option set looser than reltol 1e-3
runs every deck (sections above).

