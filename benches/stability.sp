KADRIX regulator stability

.param b0=0 b1=0 b2=0
.param rload_ref=1e15 cload_ref=1e-18 rload_sen=1e15 cload_sen=1e-18

* supply and enable
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 10k

* bench current, 5 nA sink with 10 GOhm and 100 fF across it
xbias vdd 0 en ibias vb nbias run kadrix_bias
ibias ibias 0 5n
rbias ibias 0 10g
cbias ibias 0 100f

* trim levels of the code under test
vtrim0 trim0_drive 0 {b0*vdd}
rtrim0 trim0_drive trim0 10k
vtrim1 trim1_drive 0 {b1*vdd}
rtrim1 trim1_drive trim1 10k
vtrim2 trim2_drive 0 {b2*vdd}
rtrim2 trim2_drive trim2 10k
vhigh high_drive 0 {vdd}
rhigh high_drive high 10k
rlow low 0 10k

* regulators, excited at vb for the loop gain
vac_ref vb vb_ref ac 1
xref vdd 0 en vb_ref nbias trim0 trim1 trim2 low va_ref kadrix_reg
vac_sen vb vb_sen ac 1
xsen vdd 0 en vb_sen nbias low low low high va_sen kadrix_reg

* wire of the drawn core beyond the leaf estimates
* Its extraction puts 81 fF on va_ref, 107 fF on va_sen and 46 fF on vb,
* coupling included, where the regulator leaf estimates 10 fF on va.
xwire_va_ref va_ref 0 cparasitic C=95f
xwire_va_sen va_sen 0 cparasitic C=95f
xwire_vb vb 0 cparasitic C=54f

* averaged ring loads
rload_ref va_ref 0 {rload_ref}
cload_ref va_ref 0 {cload_ref}
rload_sen va_sen 0 {rload_sen}
cload_sen va_sen 0 {cload_sen}

.control
* values that must outlive a plot are kept as shell variables
set failed = 0

* ring loads of every code
* benches/stability.tcl writes each code's load, read from the ring run at
* the regulators' own va, over these lines. Without them the deck only
* prints va at every code.
compose r_code values 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15
compose c_code values 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18
set rload_sen = 1e15
set cload_sen = 1e-18
set loaded = 0

* load both regulators and step the codes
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
      let r_load = const.r_code[code]
      let c_load = const.c_code[code]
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
      echo "va code $code_now: ref $&v(va_ref) V, sen $&v(va_sen) V"
      if $loaded = 1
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
end

* report only when every measurement succeeded
if $loaded = 0
  echo "stability: va only, no ring loads given"
else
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
end

* Print the analysis CPU time for the CI table
rusage time
.endc

.end
