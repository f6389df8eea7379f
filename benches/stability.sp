KADRIX regulator stability

.param b0=0 b1=0 b2=0 s=1
.param rring=1 rpark=1e15 rload_ref=1e15 cload_ref=1e-18 rload_sen=1e15 cload_sen=1e-18

* code schedule of the ring run
* The holds are sized for ss at 0 C, the slowest corner. Each ring is read
* from 60 us after its release or code step, when it runs within 0.1 % of
* its final frequency (the regulator settles with a time constant near
* 15 us), over at least two whole periods of the ring at ss. Each hold is
* 60 us plus 3.3 ring periods at ss, since the first edge may come nearly a
* period after the settle (periods at ss: 29.4, 24.3, 20.1, 16.5, 13.6, 11.3,
* 9.3 and 7.7 us for codes 0 to 7); code 0 starts at the release, 187 us.
* benches/stability.tcl writes the schedule of its process over this line.
.param start1=350u start2=490u start3=620u start4=735u start5=840u start6=940u start7=1035u run_end=1125u
.param settle=60u
.csparam start1={start1} start2={start2} start3={start3} start4={start4}
.csparam start5={start5} start6={start6} start7={start7} run_end={run_end}
.csparam settle={settle} supply={vdd}

* supply and enable
* The ring run ramps both from zero (uic). The DC values serve the operating
* points of the loop gain.
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 10u 0 10.1u {vdd})
ren en_drive en 10k

* bench current, 5 nA sink with 10 GOhm and 100 fF across it
xbias vdd 0 en ibias vb nbias run kadrix_bias
ibias ibias 0 5n
rbias ibias 0 10g
cbias ibias 0 100f

* trim levels, stepped through every code in the ring run (s = 1)
vtrim0 trim0_static 0 {b0*vdd}
vstep0 trim0_drive trim0_static pwl(0 0 {start1} 0 {start1+1e-7} {s*vdd} {start2} {s*vdd} {start2+1e-7} 0
+ {start3} 0 {start3+1e-7} {s*vdd} {start4} {s*vdd} {start4+1e-7} 0
+ {start5} 0 {start5+1e-7} {s*vdd} {start6} {s*vdd} {start6+1e-7} 0 {start7} 0 {start7+1e-7} {s*vdd})
rtrim0 trim0_drive trim0 10k
vtrim1 trim1_static 0 {b1*vdd}
vstep1 trim1_drive trim1_static pwl(0 0 {start2} 0 {start2+1e-7} {s*vdd} {start4} {s*vdd} {start4+1e-7} 0
+ {start6} 0 {start6+1e-7} {s*vdd})
rtrim1 trim1_drive trim1 10k
vtrim2 trim2_static 0 {b2*vdd}
vstep2 trim2_drive trim2_static pwl(0 0 {start4} 0 {start4+1e-7} {s*vdd})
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

.control
* values that must outlive a plot are kept as shell variables
set failed = 0

* run both rings from zero, with the reference stepped through every code
save v(run) v(va_ref) v(va_sen) v(out_ref) v(out_sen) i(vring_ref) i(vring_sen) v(vb) v(vb_ref) v(vb_sen)
save v(xref.tail) v(xref.pass_gate) v(xref.feedback) v(xsen.tail) v(xsen.pass_gate) v(xsen.feedback)
tran 0.1u $&run_end 0 0.5u uic

* find where the start cell releases the rings
let release = -1
let half_supply = supply/2
meas tran release when v(run)=$&half_supply rise=1
if release < 0
  echo "stability: the start cell never released the rings"
  set failed = 1
end

* average each ring over its whole periods once settled
* Windows 0 to 7 are the reference ring's codes, and window 8 is the sensor
* ring over the whole run after release.
compose window_end values $&start1 $&start2 $&start3 $&start4 $&start5 $&start6 $&start7 $&run_end $&run_end
compose window_start values 0 $&start1 $&start2 $&start3 $&start4 $&start5 $&start6 $&start7 0
let r_code = unitvec(8)
let c_code = unitvec(8)
set rload_sen = 1e15
set cload_sen = 1e-18
let window = 0
while window < 9 and release > 0
  if window < 8
    set ring = ref
  else
    set ring = sen
  end
  let from = window_start[window]
  if from < release
    let from = release
  end
  let from = from + settle
  let to = window_end[window]

  * find the first two rising edges after the settle
  let va_window = -1
  meas tran va_window avg v(va_$ring) from=$&from to=$&to
  let half = va_window/2
  let t_first = -1
  let t_second = -1
  meas tran t_first when v(out_$ring)=$&half rise=1 td=$&from
  meas tran t_second when v(out_$ring)=$&half rise=2 td=$&from
  let periods = 0
  if va_window > 0 and t_first > 0 and t_second > t_first
    let periods = floor((to - t_first)/(t_second - t_first) - 0.25)
  end

  * take the last rising edge before the window ends
  let t_last = to + 1
  while periods >= 2 and t_last > to
    let edge = periods + 1
    meas tran t_last when v(out_$ring)=$&half rise=$&edge td=$&from
    if t_last > to
      let periods = periods - 1
    end
  end

  if periods < 2
    echo "stability: the $ring ring ran no two whole periods in window $&window"
    set failed = 1
  else
    let va_ring = -1
    let i_ring = -1
    let t_before = -1
    let edge = periods - 1
    meas tran va_ring avg v(va_$ring) from=$&t_first to=$&t_last
    meas tran i_ring avg i(vring_$ring) from=$&t_first to=$&t_last
    meas tran t_before when v(out_$ring)=$&half rise=$&edge td=$&from
    let f_ring = periods/(t_last - t_first)
    let drift = 100*(2/(f_ring*(t_last - t_before)) - 1)
    if i_ring <= 0
      echo "stability: no $ring ring current in window $&window"
      set failed = 1
    else
      let r_window = va_ring/i_ring
      let c_window = i_ring/(va_ring*f_ring)
      if window < 8
        let r_code[window] = r_window
        let c_code[window] = c_window
        echo "ring ref code $&window: $&va_ring V, $&i_ring A, $&f_ring Hz over $&periods periods from $&t_first s (last two $&drift % off), load $&r_window Ohm, $&c_window F"
      else
        set rload_sen = $&r_window
        set cload_sen = $&c_window
        echo "ring sen: $&va_ring V, $&i_ring A, $&f_ring Hz over $&periods periods from $&t_first s (last two $&drift % off), load $&r_window Ohm, $&c_window F"
      end
    end
  end
  let window = window + 1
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
