KADRIX regulator stability

.param b0=0 b1=0 b2=0 s=1
.param rring=1 rpark=1e15 rload_ref=1e15 cload_ref=1e-18 rload_sen=1e15 cload_sen=1e-18

* supply and enable
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 10k

* bench current, 5 nA sink with 10 GOhm and 100 fF across it
xbias vdd 0 en ibias vb nbias run kadrix_bias
ibias ibias 0 5n
rbias ibias 0 10g
cbias ibias 0 100f

* trim levels, stepped through every code in the ring run (s = 1)
* Code 0 holds for 100 us from the operating point and every later code for 40 us.
vtrim0 trim0_static 0 {b0*vdd}
vstep0 trim0_drive trim0_static PWL(0 0 100u 0 100.1u {s*vdd} 140u {s*vdd} 140.1u 0 180u 0 180.1u {s*vdd} 220u {s*vdd} 220.1u 0 260u 0 260.1u {s*vdd} 300u {s*vdd} 300.1u 0 340u 0 340.1u {s*vdd})
rtrim0 trim0_drive trim0 10k
vtrim1 trim1_static 0 {b1*vdd}
vstep1 trim1_drive trim1_static PWL(0 0 140u 0 140.1u {s*vdd} 220u {s*vdd} 220.1u 0 300u 0 300.1u {s*vdd})
rtrim1 trim1_drive trim1 10k
vtrim2 trim2_static 0 {b2*vdd}
vstep2 trim2_drive trim2_static PWL(0 0 220u 0 220.1u {s*vdd})
rtrim2 trim2_drive trim2 10k
vhigh high_drive 0 {vdd}
rhigh high_drive high 10k
rlow low 0 10k

* regulators, excited at vb for the loop gain
vac_ref vb vb_ref ac 1
xref vdd 0 en vb_ref nbias trim0 trim1 trim2 low va_ref kadrix_reg
vac_sen vb vb_sen ac 1
xsen vdd 0 en vb_sen nbias low low low high va_sen kadrix_reg

* rings with their level shifters and clock loads, connected for the transient only
rring_ref va_ref va_ring_ref {rring}
vring_ref va_ring_ref va_ring_ref_meter 0
xring_ref va_ring_ref_meter 0 out_ref run kadrix_ring
xls_ref vdd 0 va_ring_ref_meter en out_ref ls_ref kadrix_ls
xbuf_ref clk_ref ls_ref vdd 0 sg13g2_buf_1
rring_sen va_sen va_ring_sen {rring}
vring_sen va_ring_sen va_ring_sen_meter 0
xring_sen va_ring_sen_meter 0 out_sen run kadrix_ring
xls_sen vdd 0 va_ring_sen_meter en out_sen ls_sen kadrix_ls
xbuf_sen clk_sen ls_sen vdd 0 sg13g2_buf_1

* park each disconnected ring at vss for the loop gain
* A ring left floating behind rring sits at its balance point, where the
* operating point fails at ss (doc/failures.rst).
rpark_ref va_ring_ref_meter 0 {rpark}
rpark_sen va_ring_sen_meter 0 {rpark}

* wire of the drawn core beyond the leaf estimates
* Its extraction puts 81 fF on va_ref, 107 fF on va_sen and 46 fF on vb,
* coupling included, where the regulator leaf estimates 10 fF on va.
xwire_va_ref va_ref 0 cparasitic C=95f
xwire_va_sen va_sen 0 cparasitic C=95f
xwire_vb vb 0 cparasitic C=54f

* averaged ring loads, connected for the loop gain only
rload_ref va_ref 0 {rload_ref}
cload_ref va_ref 0 {cload_ref}
rload_sen va_sen 0 {rload_sen}
cload_sen va_sen 0 {cload_sen}

* start both rings away from their metastable point
* The operating point has the start timer run out, so both rings are released
* from the start and only need the kick.
.ic v(out_ref)=0 v(out_sen)=0

.control
* values that must outlive a plot are kept as shell variables
set failed = 0

* run both rings with the reference stepped through every code
tran 0.1u 380u 0 0.5u

* average each code's ring over one whole period late in its hold
* The reference ring at code 0 (ss, 0 C) has a period near 20 us, and the
* sensor ring near 53 us.
let r_code = unitvec(8)
let c_code = unitvec(8)
let code = 0
while code < 8
  let window_end = 100e-6 + code*40e-6
  let window_start = window_end - 30e-6
  let va_window = -1
  meas tran va_window avg v(va_ref) from=$&window_start to=$&window_end
  let half = va_window/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(out_ref)=$&half rise=1 td=$&window_start
  meas tran t2 when v(out_ref)=$&half rise=2 td=$&window_start
  if va_window <= 0 or t1 < 0 or t2 <= t1
    echo "stability: the reference ring did not run a whole period at code $&code"
    set failed = 1
  else
    let i_window = -1
    meas tran i_window avg i(vring_ref) from=$&t1 to=$&t2
    let f_window = 1/(t2 - t1)
    if i_window <= 0
      echo "stability: no reference ring current at code $&code"
      set failed = 1
    else
      let r_window = va_window/i_window
      let c_window = i_window/(va_window*f_window)
      let r_code[code] = r_window
      let c_code[code] = c_window
      echo "ring ref code $&code: $&va_window V, $&i_window A, $&f_window Hz, load $&r_window Ohm, $&c_window F"
    end
  end
  let code = code + 1
end

let va_ring_sen = -1
meas tran va_ring_sen avg v(va_sen) from=260u to=380u
let half_sen = va_ring_sen/2
let t1_sen = -1
let t2_sen = -1
meas tran t1_sen when v(out_sen)=$&half_sen rise=1 td=260u
meas tran t2_sen when v(out_sen)=$&half_sen rise=2 td=260u
set rload_sen = 1e15
set cload_sen = 1e-18
if va_ring_sen <= 0 or t1_sen < 0 or t2_sen <= t1_sen
  echo "stability: the sensor ring did not run a whole period after 260 us"
  set failed = 1
else
  let i_sen = -1
  meas tran i_sen avg i(vring_sen) from=$&t1_sen to=$&t2_sen
  let f_sen = 1/(t2_sen - t1_sen)
  if i_sen <= 0
    echo "stability: no sensor ring current"
    set failed = 1
  else
    let r_sen = va_ring_sen/i_sen
    let c_sen = i_sen/(va_ring_sen*f_sen)
    set rload_sen = $&r_sen
    set cload_sen = $&c_sen
    echo "ring sen: $&va_ring_sen V, $&i_sen A, $&f_sen Hz, load $&r_sen Ohm, $&c_sen F"
  end
end

* swap the rings for their averaged loads and hold the trim levels still
alterparam rring = 1e12
alterparam rpark = 1e6
alterparam s = 0
alterparam rload_sen = $rload_sen
alterparam cload_sen = $cload_sen

set pm_ref = 1e3
set pm_sen = -1e3
set tail_ref = 0
set gate_ref = 0
set tail_sen = 0
set gate_sen = 0

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      let r_load = tran1.r_code[code]
      let c_load = tran1.c_code[code]
      set code_now = $&code
      set rload_ref = $&r_load
      set cload_ref = $&c_load
      alterparam b0 = $b0
      alterparam b1 = $b1
      alterparam b2 = $b2
      alterparam rload_ref = $rload_ref
      alterparam cload_ref = $cload_ref
      rusage time
      reset

      * operating point
      op
      let tail = v(xref.tail)
      let gate = v(xref.pass_gate)
      set tail_ref = $&tail
      set gate_ref = $&gate
      let tail = v(xsen.tail)
      let gate = v(xsen.pass_gate)
      set tail_sen = $&tail
      set gate_sen = $&gate
      let ratio_ref = v(va_ref)/v(vb)
      let ratio_sen = v(va_sen)/v(vb)
      echo "code $code_now: vb $&v(vb) V, va/vb ref $&ratio_ref, sen $&ratio_sen, ring load $rload_ref Ohm, $cload_ref F"

      * loop gain from the closed loop, T = v(feedback)/(v(vb) - v(feedback))
      ac dec 40 10 100meg
      let loop_ref = v(xref.feedback)/(v(vb_ref) - v(xref.feedback))
      let loop_sen = v(xsen.feedback)/(v(vb_sen) - v(xsen.feedback))
      let gain_ref = db(loop_ref)
      let gain_sen = db(loop_sen)
      let phase_ref = 180/pi*cph(loop_ref)
      let phase_sen = 180/pi*cph(loop_sen)
      let ugf_ref = -1
      let ugf_sen = -1
      meas ac ugf_ref when gain_ref=0 fall=last
      meas ac ugf_sen when gain_sen=0 fall=last
      if ugf_ref < 0 or ugf_sen < 0
        echo "stability: no unity-gain crossing"
        set failed = 1
      else
        let lag_ref = -1e3
        let lag_sen = -1e3
        meas ac lag_ref find phase_ref at=$&ugf_ref
        meas ac lag_sen find phase_sen at=$&ugf_sen
        let margin_ref = 180 + lag_ref
        let margin_sen = 180 + lag_sen
        echo "  ref: unity gain at $&ugf_ref Hz, margin $&margin_ref deg; sen: $&ugf_sen Hz, $&margin_sen deg"
        if margin_ref < $pm_ref
          set pm_ref = $&margin_ref
        end
        set pm_sen = $&margin_sen
      end
    end
  end
end

* report only when every measurement succeeded
if $failed = 0
  echo "pm_ref_deg = $pm_ref"
  echo "pm_sen_deg = $pm_sen"
  echo "ota_tail_ref_v = $tail_ref"
  echo "pass_gate_ref_v = $gate_ref"
  echo "ota_tail_sen_v = $tail_sen"
  echo "pass_gate_sen_v = $gate_sen"
  let headroom = 1000*$tail_ref
  echo "tail_headroom_ref_mv = $&headroom"
  let headroom = 1000*$tail_sen
  echo "tail_headroom_sen_mv = $&headroom"
else
  echo "stability: a measurement failed, no figures printed"
end

* Print the analysis CPU time for the CI table
rusage time
.endc

.end
