# KADRIX

KADRIX is a temperature-sensor hard macro for a passive UHF RFID tag on IHP SG13G2. It converts die
temperature from 0 to 70 C into the ratio of two ring-oscillator frequencies, for a target accuracy
of +-2.5 C after two-point trim and an analog core power of at most 200 nW.

Two matched sub-threshold inverter rings run from their own series regulators at Va = alpha*Vb, where
Vb is the gate-source voltage of a PMOS diode carrying a temperature-flat 5 nA, so it falls with
temperature. A 3-bit alpha trim makes the reference ring flat over temperature. The sensor ring runs
at alpha = 1.00 and keeps a steep positive tempco. The logic counts sensor edges over Ncount
reference cycles and returns that count as the code.

```
 ibias ─►┌────────────┐ vb ┌───────────────────────┐ va_ref ┌─────────────┐  ┌───────────┐ clk_ref
 en ────►│ kadrix_bias│─┬─►│ kadrix_reg (trim[2:0]) │───────►│ kadrix_ring │─►│ kadrix_ls │────────┐
         │            │ │  └───────────────────────┘        └─────────────┘  └───────────┘        ▼
         │            │ │ nbias ┌────────────────────┐ va_sen ┌─────────────┐  ┌───────────┐ ┌─────────────┐ code[19:0]
         └────────────┘ └──────►│ kadrix_reg (unity) │───────►│ kadrix_ring │─►│ kadrix_ls │►│ kadrix_ctrl │ done, ref_test
                                └────────────────────┘        └─────────────┘  └───────────┘ └─────────────┘
```

## Results

The figures below come from a `.ci/run` on a clean clone of commit eb31daa (empty HOME, 8 cores,
77 minutes of wall time, 505 CPU minutes of its children, closing line "335 passed, 0 failed").
`signoff run signoff/kadrix.toml` ended SIGNOFF OPEN: every built row is met, both planted circuit
faults are caught, and every failing row stands in `signoff/pending`; `signoff/kadrix_core.toml`
ended SIGNOFF PASS with the core at 29,874 um2 and the level shifter at 989.8 um2. Every row but
the phase margins and the model's rows is simulated on the core and shifters extracted from their
layouts (C only, Magic), with the clock buffers from the kit's layout, and signoff marks them
"met". The stability bench and the model's block runs take the core's schematic leaves with
estimated wire loads and junction areas, with the drawn shifters, and signoff marks their rows
"met on the schematic". The model bench compares that model with the extracted core.

| Row | Limit | tt | ss | ff | Bench | Core |
|---|---|---|---|---|---|---|
| fref_drift | at most 5 % | 1.94 % (code 3) | 1.64 % (code 3) | 1.72 % (code 3) | trim | extracted |
| sensitivity | at least 0.3 %/K | 0.568 %/K | 0.666 %/K | 0.452 %/K | sensitivity | extracted |
| power | at most 200 nW | 108.6 nW | | | power | extracted |
| settle | at most 500 us | | 258.6 us | | settle | extracted |
| warmup_margin | at least 0 periods | 26 periods | 27 periods | 23 periods | settle | extracted |
| pm_ref | at least 45 deg | 76.2 deg | 77.9 deg | 73.2 deg | stability | schematic |
| pm_sen | at least 45 deg | 74.8 deg | 77.2 deg | 71.3 deg | stability | schematic |
| conversion_typical, conversion | at least 1 LSB | codes 21 and 31, rise 10 | codes 16 and 26, rise 10 | codes 29 and 40, rise 11 | conversion | extracted |
| supply_sensitivity (stretch) | at most 0.5 C | 0.24 C | 0.39 C | 0.10 C | supply | extracted |
| model_agreement | at most 1 % | 0.124 % | 0.282 % | 0.043 % | model | model from schematic blocks, against the extracted core |
| temp_error | at most 2.5 C | 1.33 C | 1.56 C | 1.87 C | error (10 seeds a corner) | model from schematic blocks |
| temp_error_stretch (stretch) | at most 1.5 C | 1.33 C | 1.56 C | 1.87 C, missed | error | model from schematic blocks |
| ctrl_cases | 0 failures | 0 of 74 checks failed | | | ctrl_cases (Icarus) | |
| core_alpha (kadrix_core) | at most 0.8 % | 0.127 % | 0.097 % | 0.200 % | core_alpha | extracted |

On the extracted core the rings run about 30 % slower than on the schematic (f_ref at code 3 and
27 C in a fixed-code deck at tt, outside the project: 101.8 kHz against 144.2 kHz), because each
ring stage node carries 5.5 to 6.8 fF of drawn wiring. The rows, which are ratios, move far less.
The supply row is a stretch row and gates nothing.

The same run printed the CPU minutes of each bench (`scripts/cpu_table.tcl`: the command benches
from the `cpu_seconds` line beside each deck, and the power and core_alpha decks, which
signoff runs itself, from ngspice's analysis times in their logs). The table below was read from
that run's folders by the CPU table of commit 4e9bd15, which also counts the decks in the error
bench's sample folders and each planted fault's reruns; the table that the run itself printed
missed the error bench. Two loose decks stopped and ran again tight: the model bench's core deck
at 0 C at ss and the supply deck at 1.3 V at ss. The typical conversion at 0 C, the ss settle
decks and the full code search start tight.

| Bench | tt | ss | ff | all |
|---|---|---|---|---|
| conversion | 46.5 | 34.4 | 31.7 | 112.6 |
| core_alpha | 1.1 | 0.6 | 2.5 | 4.2 |
| error (10 seeds a corner) | 12.6 | 28.6 | 9.9 | 51.1 |
| model | 15.0 | 21.6 | 22.5 | 59.0 |
| power | 17.1 | - | - | 17.1 |
| sensitivity | 6.3 | 8.2 | 11.6 | 26.1 |
| settle | 18.6 | 56.1 | 19.5 | 94.2 |
| stability | 1.9 | 2.2 | 1.8 | 5.9 |
| supply | 9.4 | 17.2 | 17.8 | 44.4 |
| trim | 13.2 | 13.8 | 23.7 | 50.8 |
| fault: regulator without its Miller capacitor (stability) | 1.5 | 1.7 | 1.4 | 4.6 |
| fault: sensor at a reference tap (model) | 10.8 | 14.8 | 15.2 | 40.8 |

The decks add up to 510.9 CPU minutes, against the 505 that the run printed for its children.
These figures run high: an error bench run of 30 seeds (`make error-spread`, at most three
ngspice at once) and one single-seed error run shared the machine with most of this CI run, and
the load stood at 13 to 16 on 8 cores. The same model bench took 40.8 CPU minutes as the sensor
fault's rerun near the end of the run, against 59.0, and every bench that also ran in the CI run
of commit 33a3470 took 17 to 41 % more here than there, although of those only the stability
bench and the typical conversion changed. The whole run misses the 220 CPU-minute budget by about twice
(`signoff/pending`, simulation-cost). `doc/simulation.rst` lists what each cut saved.

The power bench of the same run reads 90.5 nA at tt: 65.7 nA into the core (bias, both regulators
and both rings), 16.9 and 7.9 nA in the reference and sensor level shifters, and 4.8 nA in the clock
buffers apart. With en low the macro draws 10.1 nA: 5.7 nA in the core and 2.2 nA in each level
shifter. The drawn shifters draw more than their schematics did (6.2 and 4.2 nA, with 1.9 nA in the
buffers, CI run of commit 434b3b4), because their wiring loads the latch and the output inverter
(`signoff/pending`, shifter-charge). On the schematic leaves (power bench of the CI run of commit
9974926, now `make power-split`) the split was bias 15.4 nA, the regulators 27.5 and 22.2 nA with
their rings (5.0 and 1.7 nA), and with en low 5.1 nA in the bias cell (the bench current's input
leg), 0.25 and 0.27 nA in the regulators and nothing measurable in the rings. The OTA tail nodes
sit at 292 mV and the pass gates at 0.91 and 0.92 V at tt (stability bench, same run).

The settle bench at ss (same run) reads each ring's time to 1 % of final from en rising: 218.0 us
for the reference ring and 258.5 us for the sensor ring at code 0, 218.2 and 258.6 us after en is
pulsed low for 5 us, 247.7 and 258.4 us at code 7, and 197.6 and 238.3 us when en rises with the
supply. The start cell released the rings 187 us into the run at ss, 177 us after en rose, in
the stability bench of that run, which then still ran the whole loop from zero, so no ring waits
on noise.

`make ring-ls` gives the schematic shifter's charge per ring
cycle:

| Corner | Ring | Charge from vdd | Charge from va | Current with en low | Points per period |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C, va 0.35 V | 138.0 kHz | 56.9 fC | 0.7 fC | 2.2 nA | 752 |
| ss, 1.1 V, 0 C, va 0.40 V | 33.7 kHz | 50.0 fC | | 0.35 nA | 852 |
| ff, 1.3 V, 70 C, va 0.25 V | 327 kHz | 143.1 fC | | 17.0 nA | 653 |

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`.

## Getting started

You need the tools of the `chip` machine: ngspice 45 with its d_cosim library for Icarus, Icarus
Verilog, xschem, Yosys, tclsh 8.6 with tcltest, the IHP SG13G2 kit in `$PDK_ROOT` (default
`/opt/pdk`), and `signoff`, the project's sign-off tool. `signoff` is not part of this repository
and is not installed by it. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.

On a fresh machine, two commands cover the common cases:

| Command | What it does |
|---|---|
| `make conversion` | Builds the netlists and the logic, then converts once at 0 C and once at 70 C at the typical corner and prints both codes and `code_rise`. |
| `make test` | Runs the Tcl measurement tests and the directed logic cases. |

`bash .ci/run` runs what CI runs: it installs missing Debian packages, builds everything from
source, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints
`N passed, N failed` last, after its wall time and the CPU time of its children. Before that it
prints the CPU minutes of each bench at each corner (`scripts/cpu_table.tcl`, from the
`cpu_seconds` line that bash's `time` writes beside each deck of a command bench, and from
ngspice's analysis times for the power and core_alpha decks, which signoff runs
itself). A whole CI run took 77 minutes on 8 cores and 505 CPU minutes (CI run of commit
eb31daa, on a machine shared with other runs), above the 30-minute aim and the 220 CPU-minute
budget: each whole-circuit transient still costs about 515 time points a reference period at
reltol 1e-3 and 1,050 at the configuration's options (`doc/simulation.rst`), each dearer because
of the divider units (`signoff/pending`, simulation-cost). `make conversion` prints its progress every 200 us of
simulated time. On commit 3c16fa3 it took 20.7 minutes of wall time and 28.6 CPU minutes at tt,
with two other ngspice runs on the 8-core machine: the 70 C deck ran through loose in 8.1 CPU
minutes, but the 0 C deck stopped loose at 752.8 us after 5.1 CPU minutes and ran again tight.
That misses the 10-minute aim (`signoff/pending`, simulation-cost). Since commit b24b4b7 the 0 C
deck at tt starts tight, which saves its loose start; `make conversion` was not timed again.

`make help` lists every target.

## Design

| Cell | View | Contents |
|---|---|---|
| kadrix_bias | xschem leaf | PMOS input diode for the 5 nA bench current, enabled PMOS mirror, Vb diode (PMOS W 0.5 um, L 5 um) with 1 pF, NMOS bias diode for the OTA tails, and the start timer: a 1.3 nA mirror leg charges 0.49 pF of cap_cmim from en rising, a threshold inverter of L 2 um then raises `run` and snaps the timer to vdd, so that no current is left, and en low clears the timer at once |
| kadrix_reg | xschem leaf | five-transistor OTA (NMOS pair in weak inversion), PMOS pass device, divider of 132 rhigh units (0.7 um by 73.5 um) with taps for alpha 1.0732 to 1.2110, transmission-gate selector with the `unity` input, 1 pF Miller capacitor with a 14-unit zero resistor, 1 pF decoupling, va held at vss while en is low |
| kadrix_ring | xschem leaf | five inverters, each pull-up and pull-down a stack of three short devices, 17 fF cap_cmim and an estimated 6 fF of wiring on every stage; the first stage is a NAND-type gate (a series NMOS and a parallel PMOS driven by `run`), so that the ring stands as a static chain with stage 1 at va until `run` rises |
| kadrix_ls | xschem leaf and layout | three sharpening inverters on va, cross-coupled latch with a limited tail, starved output inverter; en low clears the latch so the output rests low. Drawn by `layout/kadrix_ls.tcl`, and simulated extracted in every bench |
| kadrix_core | SPICE and layout | bias, both regulators and both rings (`spice/kadrix_core.spice`), drawn by `layout/kadrix_core.tcl`; the benches of `signoff/kadrix.toml` take it extracted from that layout, except the stability bench, which takes the schematic leaves of the core |
| kadrix_analog | SPICE | kadrix_core, both level shifters, each loading one sg13g2_buf_1 (`spice/kadrix_analog.spice`) |
| kadrix_ctrl | SystemVerilog | conversion control, `rtl/kadrix_ctrl.sv` |

The ring inverters use stacks of short devices on purpose. Their threshold lies above the Vb diode's
through the kit's reverse short-channel effect, so at alpha 1.00 the sensor ring speeds up with
temperature by 0.44 to 0.62 %/K, and the reference is flat near alpha 1.12 at every corner. With
single long devices the sensor kept only about 0.3 %/K (`doc/failures.rst`).

### Ring start

A ring left to itself sits at its balance point while va rises, and leaves it only by amplifying
noise. On the extracted core at ss that took 390 to 533 us after en, and in silicon it would come
later still, at a different time on each power-up. Both rings therefore carry the same start cell.
While `run` is low, the series NMOS in stage 1 is off and the parallel PMOS holds stage 1 at va,
so each ring is a static chain in a defined state with no contention. The bias cell's timer raises
`run` once its 0.49 pF has charged from the bench current's 1.3 nA mirror leg, which at ss comes
about 170 us after en, when va has settled. Once `run` is high the timer is snapped to vdd and
draws no current, and the gate devices only add their own load to stage 1. en low clears the timer
at once, even for a short pulse, and the timer holds while vdd ramps with en high.

The cell slows each ring by a little under 1 % against the same ring without it at the same va
(`make start-shift`, schematic ring loaded by the shifter's first inverter, commit 37243ac). The
rows are judged with the cell in place, so the trim absorbs the shift.

| Corner | va | With the start cell | Without it | Shift |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.35 V | 104.538 kHz | 105.532 kHz | -0.94 % |
| ss, 1.1 V, 0 C | 0.40 V | 25.348 kHz | 25.583 kHz | -0.92 % |
| ff, 1.3 V, 70 C | 0.25 V | 251.010 kHz | 253.229 kHz | -0.88 % |

### Macro ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| ibias | input | 5 nA temperature-flat bench current, drawn from vdd through the input diode |
| en | input | enables bias, regulators and rings; low clears kadrix_ctrl |
| rst_n | input | asynchronous reset, released synchronously in each clock domain |
| start | input | a rising edge requests a conversion, also during one; it is captured by flops clocked by start itself, so a one-cycle tag pulse is kept |
| ncount[15:0] | input | reference cycles in the window, sampled at start; 1 to 63 are raised to 64; 0 gives done at once with code 0 |
| trim[2:0] | input | reference alpha code, 0 for 1.0732 up to 7 for 1.2110; it goes to the reference regulator directly |
| test | input | puts f_ref/16 on ref_test |
| code[19:0] | output | sensor edges counted in the window, saturating |
| done | output | high once code is stable; falls at once on a new start edge |
| ref_test | output | f_ref/16 while test is high, else low |

### Conversion sequence

After en rises or reset is released, the reference domain counts 32 reference cycles before a
conversion may start, so the regulators and rings have settled. A start edge is captured at once and
waits for that warm-up if it comes early. The window is raised for ncount reference cycles and
passed to the sensor domain through a two-flop synchroniser. The sensor domain returns it through a
second synchroniser, and done rises only after the returned window has fallen. A restart keeps the
old window high until its return has been seen, so the sensor counter never runs on across windows.

### Core layout

`make layout` draws kadrix_core with one Magic Tcl script (`layout/kadrix_core.tcl`) into
`build/layout/kadrix_core.gds`, adds the rhigh layers that Magic leaves out, and writes the LVS
schematic. The core covers 29,874 um2 (CI run of commit 33a3470), within
the 0.03 mm2 budget. Both divider strings and both Miller resistors share one field of 0.7 um by
73.5 um units at a 0.88 um pitch, interleaved unit by unit. The field takes about two thirds of
the core, and only a narrower unit would shrink it. The small PMOS switches of each regulator's
tap tree sit beside the rings so that the transistor rows fit over the field, and the MIM plates
lie in two tiers. The regulators are mirrored about the centre line, each OTA input pair split into two halves
in common centroid, the Vb generator sits on the centre line, the rings lie side by side in one
orientation with a dummy inverter at each end, and the MIM capacitors lie over the resistor field
and the rings. `make layout-picture` redraws `doc/kadrix_core_layout.png`.

![kadrix_core layout](doc/kadrix_core_layout.png)

`make layout` also draws kadrix_ls with `layout/kadrix_ls.tcl` into `build/layout/kadrix_ls.gds`:
two device rows of about 75 um by 13 um, 989.8 um2, with Metal1 channel tracks between them. Both
shifters of the macro are instances of this one cell. Both scripts take their painting procedures
from `layout/paint.tcl`. The drawn wiring loads the shifter more than the schematic's estimates
did (latch about 8 fF against 1 fF and sharp_out 5.9 fF in `signoff extract`, 78 fF of wiring in
all). The clock buffers are simulated from the kit's own layout of sg13g2_buf_1.

`signoff/kadrix_core.toml` signs off the drawn core and the drawn shifter: drc, lvs, pex, the row
core_alpha (the reference regulator's Va/Vb at code 3 and the sensor's at unity, on the extracted
netlist), and the
planted fault `tests/faults/layout_tap_short.patch`, a divider tap shorted to its neighbour, which
lvs catches. The wire estimates (cparasitic) of the schematics are left out of the LVS netlist.
Each ring stage node is wired inside its ring row and carries 5.5 to 6.8 fF, alike in both rings.
`signoff/kadrix.toml` simulates the extracted core in every bench but the stability bench, and
the extracted shifter in every bench (Results above).

## Benches

| Bench | How it runs | Rows |
|---|---|---|
| conversion | `benches/conversion.tcl`: kadrix_analog with kadrix_ctrl in Icarus through d_cosim (`benches/lib/conversion_fixture.inc`), from en rising, Ncount 64, trim code 3, at 0 and 70 C side by side, each run stopped when done rises | conversion_typical, conversion |
| trim | `benches/trim.tcl`: a bracketing code search at 0 and at 70 C, side by side. Codes 2, 3 and 4 are stepped inside one transient (270 us for the first code, which covers the start from en, and 100 us for each next, each read over its last 50 us; 400, 160 and 100 us at ss; 240, 90 and 50 us at ff); since the change of f_ref from 0 to 70 C falls as the code rises, two more codes at a time are read on the side where it crosses zero, until the crossing is bracketed. The flattest code is kept, its readings at 0 and 70 C are taken from the search, and that code is held at 35 C (read from 240 to 350 us, 300 to 600 us at ss, 240 to 300 us at ff). The searches and the 35 C deck start loose; where one of them stops and runs again tight, it reads f_ref 0.02 to 0.14 % lower than a loose deck would, and fref_drift carries up to that much. `make alpha-sweep` reads all eight codes | fref_drift |
| sensitivity | `benches/sensitivity.tcl`: the ratio at 30 and 40 C at the typical flattest code 3, which the trim bench keeps at every corner (one code more lowers the reference tempco by 0.06 to 0.08 %/K, trim bench's search tables) | sensitivity |
| power | `benches/power.sp`: kadrix_analog expanded at top level, every block's current averaged after settling, and every block's current again with en held low | power |
| settle | `benches/settle.tcl` on the extracted core and shifters: both rings at code 0 from en rising and again after en is pulsed low for 5 us (at ss, where the row is judged), at code 7 from en rising, and at code 0 with en rising with the supply; each ring's time to 1 % of final (single periods), and at code 7 the reference periods until the mean of both clocks over a 64-period conversion window stays within 0.1 % for sixteen later windows, against the logic's warm-up | settle |
| stability | `benches/stability.tcl`: each regulator's va at every code from operating points with no load; then both rings with their shifters and buffers from a source at those va, the reference held six of its periods at each code and read over the last four; then `benches/stability.sp`, each regulator into its own ring's averaged load (va over the mean current, and the switched capacitance) at every code, with the loop gain read from an AC analysis | pm_ref, pm_sen |
| model | `benches/model.tcl`: the block runs (bias cell and both regulators swept over temperature at every code, each ring with its shifter and buffer from a fixed va in a band around its operating va), the fit of the chip model, the model in Icarus at every code at 0, 27 and 70 C, and the extracted core at the model's flattest code at 0, 27 and 70 C in the fixed-code windows; the largest error of the ratio between the model and the transistors (`doc/model.rst`) | model_agreement |
| error | `benches/error.tcl`, on 10 mismatch seeds at each corner: the lean block runs of the seed, the fit of f0 and v0 of each ring on the corner's committed set, the trim procedure on the model's readings at 0 and 70 C at Ncount 1024 with every ratio code one count off either way, and the largest error over 0 to 70 C in 5 C steps with the second-order correction | temp_error, temp_error_stretch (stretch) |
| ring_ls | `make ring-ls CORNER=tt` (ss, ff): one ring with its shifter and buffer from a 10 kOhm and 2 pF supply, printing the shifter's charge per cycle, its current with va collapsed and the time points per period; outside CI | none |
| supply | `benches/supply.tcl`: the ratio at 1.1 and 1.3 V at 35 C and the ratio's slope at 1.3 V from 35 to 45 C, at the typical flattest code | supply_sensitivity (stretch) |
| ctrl_cases | `make ctrl-cases`: directed kadrix_ctrl testbench in Icarus | ctrl_cases, ctrl_cases_checks |

Every bench starts the circuit from zero with 2 us supply ramps (uic), and the start cell releases
both rings from a static state. The stability bench's ring run has no start cell: its run input
rises through 10 kOhm. Every bench feeds the bench current through 10 GOhm and 100 fF, drives logic
inputs through 10 kOhm with 100 ns edges, and loads each level shifter with one sg13g2_buf_1. No
bench injects a current at a ring node. `make alpha-sweep` writes `doc/alpha_sweep.rst`.

### Simulator options

The configuration sets `method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-16 trtol=2`,
and signoff adds the seed and one thread. The command benches' transients add KLU and run loose
(reltol 1e-3, steps of at most 0.1 us) or tight (the configuration's tolerances, steps of up to
0.5 us), and a loose deck that stops with "timestep too small" runs again tight. The full code
search of `make alpha-sweep` and the settle bench's ss decks start tight. No looser set runs every deck at every
corner: the shifter's latch and the start cell's release both make the simulator cut its step
below 1 ns. `doc/simulation.rst` gives each option's reason, each bench's set, the loose options
against the tight ones at tt, and every looser set tried with where it stopped.

### Studies outside CI

These make targets run benches that CI leaves out, through `signoff sim`, and write their tables
into `doc/` whatever `signoff sim` returns, so that missed rows are kept; a run that printed no figures leaves no table. `benches/studies.toml` holds the
benches and the crossing corners that only they use; it lies outside `signoff/`, so CI does not run
it, and it repeats the main configuration's simulator options. The crossings and injection tables in
`doc/` were made on the schematic core, before the main configuration took the extracted one. The
mismatch table at tt was made on the extracted core and shifters; the ss and ff seeds are not run
yet (`signoff/pending`, mismatch). Each table says which core it ran. `doc/temp_error.rst` came
from the signoff sim command of `make error-spread` run with `-j 3` and then `make error-table`,
on the bench of commit eb31daa: 81 of the 90 runs met 2.5 C, with at most 1.43, 2.11 and 1.87 C
at tt, ss and ff, and 9 runs stopped (`signoff/pending`, error-bench-runs).

| Target | Runs | Writes |
|---|---|---|
| `make mismatch CORNER=tt` (ss, ff; `SAMPLES=10`) | trim and sensitivity on fixed mismatch seeds | `doc/mismatch_CORNER.rst` |
| `make injection` | the ratio at trim code 3 from -0.5 to 5.5 C in 0.5 C steps at tt, across 1/3 | `doc/injection.rst` |
| `make crossings` | both clocks at codes 0 and 7, and both loops, at ss with bcs passives, ff at 1.1 V and 70 C, and ff with wcs passives | `doc/crossings.rst` |
| `make start-shift` | one ring with and without the start cell at the same va, at tt, ss and ff | prints only |
| `make power-split` | each block's current at tt with en high and low, the core's blocks as schematic leaves at top level | prints only |
| `make model-params` | the model bench at tt, ss and ff, each fitted set copied with a generated header | `rtl/params/kadrix_model_CORNER.txt` |
| `make trim-correction` | the typical model at every code at 0 and 70 C and at the kept code from 0 to 70 C, and the fit of the trim's second-order term | `scripts/kadrix_trim_correction.tcl` |
| `make error-spread` (`ERROR_SAMPLES=30`) | the error bench on fixed mismatch seeds at tt, ss and ff | `doc/temp_error.rst` |

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | findings of the plan reviews, with the run that covers each |
| `doc/failures.rst` | design failures met so far, with cause and fix |
| `doc/simulation.rst` | simulator options of each bench, and the looser sets tried |
| `doc/model.rst` | the chip model, its equations, ports and parameter sets, and how to use it in a tag simulation |
| `doc/trim.rst` | the production trim procedure, its readings file, its words and the code-to-temperature formula |
| `doc/temp_error.rst` | the temperature error after trim on 30 mismatch seeds at every corner, with the kept codes |
| `doc/alpha_sweep.rst` | f_ref at every trim code and f_sen at 0 and 70 C, typical schematic |
| `doc/mismatch_tt.rst` | kept code, fref_drift and sensitivity of 10 mismatch seeds at tt, extracted core |
| `doc/injection.rst` | the ratio across 1/3 in 0.5 C steps, and whether it locks |
| `doc/crossings.rst` | both clocks and both phase margins at the crossing corners |
| `doc/kadrix_core_layout.png` | the drawn core |
| `signoff/pending` | every unmet row and every part not built yet |
