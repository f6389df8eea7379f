Chip model
==========

``rtl/kadrix_model.sv`` is a real-number SystemVerilog model of both oscillators with the trim.
You use it in a tag simulation in place of the analog macro, with one parameter set of the
corner you want, and no SPICE. Its parameters come from block runs of the leaf cells at that
corner, never from the whole core that the model is compared with.

Equations
---------

Temperatures T are in C, TK = T + 273.15, vt = k*TK/q and t0_c = 27 C::

    Vb(T)        = vb0 + vb1*(T - t0_c) + vb2*(T - t0_c)^2
    a_ref(c, T)  = alpha_ref<c> + alpha_ref<c>_t1*(T - t0_c) + alpha_ref<c>_t2*(T - t0_c)^2
    a_sen(T)     = alpha_sen + alpha_sen_t1*(T - t0_c) + alpha_sen_t2*(T - t0_c)^2
    Va_ref       = a_ref(trim, T)*Vb(T)        Va_sen = a_sen(T)*Vb(T)
    n_x(T)       = x_n*(1 + x_nt*(T - t0_c))
    f_x          = x_f0*(x_va0/Va)*exp((Va - x_v0)/(n_x(T)*vt))*(TK/(t0_c + 273.15))^x_m

where x is ref or sen. a_ref and a_sen are each regulator's own measured Va/Vb, so the model
carries the regulators' offsets. The slope factor's tempco x_nt was added to the ring equation
because the reference ring, fitted with a constant n, missed its runs by up to 0.5 % at the ends
of its band (``doc/failures.rst``).

Ports
-----

========== ========= ======= ===================================================================
Port       Direction Type    Function
========== ========= ======= ===================================================================
en         input     logic   low holds both clocks low and both frequencies at 0
trim[2:0]  input     logic   alpha code of the reference regulator
temperature input    real    die temperature in C
clk_ref    output    logic   reference clock at f_ref
clk_sen    output    logic   sensor clock at f_sen
f_ref      output    real    reference ring frequency in Hz
f_sen      output    real    sensor ring frequency in Hz
========== ========= ======= ===================================================================

The string parameter ``PARAMS`` names the parameter file, and the plusarg
``+kadrix_model_params=PATH`` overrides it. The file is read at time zero, and a missing,
duplicated, unknown or garbled entry ends the simulation with ``$fatal``. For example::

    iverilog -g2012 -o tag.vvp tag_tb.sv rtl/kadrix_model.sv
    vvp tag.vvp +kadrix_model_params=rtl/params/kadrix_model_ss.txt

Parameter sets
--------------

``make model-params`` runs the model bench at tt, ss and ff and copies each corner's fitted set
into ``rtl/params/kadrix_model_<corner>.txt``. The sets are generated files, and each says so
in its first lines. ``make trim-correction`` then fits the trim's second-order correction to
the typical set (``scripts/kadrix_trim_correction.tcl``).

The block runs (``scripts/kadrix_blocks.tcl``) take the schematic leaves with their wire
estimates, the drawn level shifters and the kit's clock buffers:

- The bias cell and both regulators, each regulator loaded by its ring's averaged load, are
  swept over temperature from 70 to 0 C in 5 C steps at every code. This gives Vb(T) and each
  regulator's Va/Vb.
- Both rings, each with its level shifter and buffer, run from a fixed va in a band of 0.98 to
  1.02 of the operating va at 0 and 70 C and at the operating va at 35 C, the reference around
  code 3. Held-out runs at 50 C at the va of codes 2 and 4 check the fit. Codes 0, 1 and 5 to 7
  lie outside the band, and their f_ref serves only to pick the flattest code.

Each ring's fit is linear in ln f0, 1/n, v0/n and m once nt is held, and nt is searched. The
error bench uses a lean plan: one sweep at 0, 35 and 70 C and each ring at 0 and 70 C, from
which it fits f0 and v0 of each ring of that mismatch sample, with n, nt and m from the
corner's committed set.

Agreement with the transistors
------------------------------

The model bench (``benches/model.tcl``) fits the model, keeps the flattest code of the model,
runs the extracted core at that code at 0, 27 and 70 C, and prints ``ratio_error_pct``, the
largest error of the ratio Ncount*f_sen/f_ref from whole-cycle periods (row model_agreement).

The CI run of commit eb31daa gave these ratios at Ncount 64, each model set fitted in that run:

====== ========= ================= ================= ================= ===========
Corner Kept code 0 C model / core  27 C model / core 70 C model / core Largest error
====== ========= ================= ================= ================= ===========
tt     3         21.047 / 21.021   24.833 / 24.836   31.383 / 31.391   0.124 %
ss     3         15.795 / 15.751   19.251 / 19.260   25.249 / 25.251   0.282 %
ff     3         28.745 / 28.757   32.741 / 32.750   39.441 / 39.424   0.043 %
====== ========= ================= ================= ================= ===========

Both model rings run about 8 % faster than the extracted rings (model bench at tt), and that
offset cancels in the ratio. The drawn ring's stage nodes carry more wiring than the schematic
ring's estimates, which would slow it, but no run has split the offset by its causes. The
sensor regulator's unity tie moved to a reference tap in the core (the planted fault
``tests/faults/sensor_tap.patch``) puts the transistors' ratio 48 % above the model at tt.

The model bench takes 11 to 23 CPU minutes a corner against its budget of 10, and its block
runs 3.3 to 4.3 against 3 (``signoff/pending``, model-cost).

Temperature error
-----------------

The error bench (``benches/error.tcl``) runs once for each of 10 mismatch seeds at each corner.
It fits the model to the lean block runs of its seed, runs the trim procedure
(``doc/trim.rst``) on the model's readings at 0 and 70 C at Ncount 1024, and rates the trimmed
part over 0 to 70 C in 5 C steps. Every ratio code, at both insertions and in the rating, is
tried one count off either way, and the largest error is ``temp_error_c`` (rows temp_error and
temp_error_stretch). The CI run of commit eb31daa read at most 1.33, 1.56 and 1.87 C at tt, ss
and ff, against 2.5 C, and missed the stretch bound of 1.5 C at ff. ``make error-spread`` runs
30 seeds at each corner into ``doc/temp_error.rst``.
