Production trim
===============

Every part is trimmed at two insertions, 0 and 70 C. The trim first keeps the reference alpha code
whose f_ref changes least between the insertions, then draws a straight line through the kept code's
two ratio codes and stores it as an offset word and a slope word. A second-order correction, one
constant for every part taken from the typical model, is added when a ratio code is turned back
into a temperature. The procedure is in ``scripts/kadrix_trim.tcl`` (namespace ``kadrix::trim``),
and ``scripts/trim.tcl`` runs it from the command line.

Test-floor sequence
-------------------

At each insertion, with en high and test high, you step trim[2:0] through every code from 0 to 7.
At each code, once the reference ring has settled, you read f_ref on ref_test (which carries
f_ref/16, so multiply the measured frequency by 16) and run one conversion at an Ncount of 1024 or
more. You write one reading a line for every code, because the kept code is known only after the
second insertion. The insertions can come in either order, both on the floor and in the file.

After the second insertion you run::

    tclsh scripts/trim.tcl READINGS NCOUNT

NCOUNT is the Ncount of every conversion in the file. The command prints the kept code, both words
in decimal and hex, and the kept code's ratio code at each insertion. It exits with 1 and prints
the reason when it rejects the part. An optional third argument sets the second-order correction
in place of the committed one.

Readings file
-------------

Each line holds four fields separated by blanks, and ``#`` starts a comment. Blank lines are
ignored.

================ ========== ==============================================
Field            Unit       Content
================ ========== ==============================================
insertion        C          temperature of the insertion (0 or 70)
code             none       alpha code on trim[2:0], 0 to 7
f_ref            Hz         reference frequency at that code
ratio code       counts     code[19:0] after done, at the file's Ncount
================ ========== ==============================================

For example::

    # insertion C, alpha code, f_ref Hz, ratio code at Ncount 4096
    0  3 146696 1600
    70 3 144372 2240

Kept code
---------

The kept code has the smallest relative change of f_ref, \|f_ref(70 C)/f_ref(0 C) - 1\|. On an
exact tie the lower code is kept. This is the rule of the trim bench (``kadrix::pick_code``).

Trim words
----------

The slope word is rounded first, and the offset word is then taken at the mean of both insertions
with the rounded slope, so the stored line passes as close as it can to both insertion points.
Both words round to the nearest LSB, and a value that does not fit its field rejects the part. The
kept code, offset and slope take 38 bits of eFuse.

=========== ====== ================= ======================= ===============================
Field       Bits   Signedness        LSB                     Range
=========== ====== ================= ======================= ===============================
kept code   3      unsigned          1                       0 to 7
offset      17     two's complement  1/64 C                  -1024 to +1023.984 C
slope       18     unsigned          1/64 C per unit ratio   1/64 to 4095.984 C
=========== ====== ================= ======================= ===============================

With ratios f_sen/f_ref from 0.2 to 0.8 and ratio slopes of 0.2 to 1.2 %/K, the offset stays near
or above -500 C and the slope near or below 2,500 C per unit ratio, well inside both fields.
Rounding of the words then moves a reading by less than 0.015 C anywhere from 0 to 70 C, and
``tests/trim.test`` holds it to 0.05 C over that whole range.

Temperature from a ratio code
-----------------------------

With the offset word O, the slope word S and a ratio code N taken at Ncount M, the line gives::

    T_lin = (O·M + S·N) / (64·M)

in C, and the reading is::

    T = T_lin + c2·(T_lin - T_a)·(T_lin - T_b)

where T_a and T_b are the insertion temperatures (0 and 70 C) and c2 is the committed correction
in 1/C. The correction is zero at both insertions, so the insertion codes read exactly 0 and 70 C.
Because the line uses N/M, a conversion in the field can run at any Ncount from 64 up, and a
model can pass a real-valued ratio code (M times f_sen/f_ref).

The correction is kept in ``scripts/kadrix_trim_correction.tcl``, a file generated from the
typical chip model. ``kadrix::trim::fit_correction`` fits c2 by least squares to the residual of
the two-point line over 0 to 70 C, and ``kadrix::trim::write_correction`` writes the file. Note
that a missing or unreadable file fails every call that does not pass c2 itself.

Tcl procedures
--------------

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``kadrix::trim::read_readings path``
     - the readings of a file, each {insertion code f_ref ratio_code}
   * - ``kadrix::trim::compute readings ncount ?c2?``
     - a dict of code, offset, slope, insertions, ratio_codes, ncount, change and correction
   * - ``kadrix::trim::temperature words ratio_code ncount ?c2?``
     - the temperature in C, where words is the dict of compute or any dict with offset, slope
       and insertions
   * - ``kadrix::trim::fit_correction points insertion_a insertion_b``
     - c2 in 1/C, fitted to {temperature ratio} points of the typical model
   * - ``kadrix::trim::write_correction c2 path generator``
     - the path of the correction file written, whose first line names the generator

Rejected parts
--------------

The procedure stops with a message that names the reading by its insertion and code, or by its
line in the file, when it finds any of these:

- a line that does not hold four fields, or a field that is not a decimal number
- a code missing at one insertion, or readings at other than exactly two insertions
- the same insertion and code read twice
- an alpha code outside 0 to 7
- an f_ref of zero or below
- a ratio code of 0, at or above Ncount, or all ones of the code's 20 bits (a saturated counter)
- an Ncount below 1024 or above 65535, the largest that ncount[15:0] takes
- a kept code whose ratio does not rise from 0 to 70 C, or a word that does not fit its field

``make test`` runs ``tests/trim.test`` with the other Tcl tests.
