KADRIX ring and level shifter

* Use the configuration's options; corner.inc comes after this line and may
* override them (TOLERANCE=default, TOLERANCE=tight).
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-16 trtol=2
.include corner.inc
.include sg13g2_stdcell.spice
.include kadrix_bias.spice
.include kadrix_ring.spice
.include kadrix_ls.spice
.param t_off=1

* Supply the shifter, its buffer and the bias cell
Vls vls 0 PWL(0 0 2u {vdd})
Vbuf vbuf 0 PWL(0 0 2u {vdd})
Vbias vbias 0 PWL(0 0 2u {vdd})

* Feed the ring through 10 kOhm into 2 pF, collapsed at t_off as with en low
Vsupply supply 0 PWL(0 0 2u {va} {t_off} {va} {t_off+0.1u} 0)
Ven en_source 0 PWL(0 0 2u {vdd} {t_off} {vdd} {t_off+0.1u} 0)
Ren en_source en 10k
Rsupply supply va_node 10k
Cdecouple va_node 0 2p
Vring va_node va_ring 0
Vmeter va_node va_ls 0

* Release the ring from the start timer, as in the macro
* The bench current comes from a sink with 10 GOhm and 100 fF across it.
Xbias vbias 0 en ibias vb nbias run kadrix_bias
Ibias ibias 0 5n
Rbias ibias 0 10G
Cbias ibias 0 100f

* Load the ring with the shifter, the clock buffer and its wire
Xring va_ring 0 tap run kadrix_ring
Xls vls 0 va_ls en tap clk kadrix_ls
Xbuf clk_buf clk vbuf 0 sg13g2_buf_1
Xwire clk 0 cparasitic C=5f
Xload clk_buf 0 cparasitic C=5f

.save v(tap) v(clk) v(run) i(Vls) i(Vmeter) i(Vring)

.control
set num_threads=1
let half_va = va/2
let half_vdd = vdd/2
let cycles = 20

* Run the ring from zero for the active figures
echo "ring_ls: active run to $&t_active s"
tran 0.1u $&t_active 0 0.5u uic
rusage accept
meas tran t_release when v(run)=$&half_vdd rise=1
let release_us = t_release*1e6
echo "release_us = $&release_us"
meas tran t_start when v(tap)=$&half_va rise=5 td=$&t_release
meas tran t_stop when v(tap)=$&half_va rise=25 td=$&t_release
meas tran clk_start when v(clk)=$&half_vdd rise=5 td=$&t_release
meas tran clk_stop when v(clk)=$&half_vdd rise=25 td=$&t_release
meas tran q_vdd integ i(Vls) from=$&t_start to=$&t_stop
meas tran q_va integ i(Vmeter) from=$&t_start to=$&t_stop
meas tran q_ring integ i(Vring) from=$&t_start to=$&t_stop

* Count output rises and solver points inside the window
let n = length(time)
let later = time[1,n-1]
let high = v(clk) gt half_vdd
let now_high = high[1,n-1]
let was_high = high[0,n-2]
let inside = (later gt t_start) * (later le t_stop)
let rises = (now_high gt was_high) * inside
let rise_count = mean(rises)*length(rises)
let point_count = mean(inside)*length(inside)

* Report the active figures
let ring_frequency = cycles/(t_stop - t_start)
let output_frequency = cycles/(clk_stop - clk_start)
let edges_per_period = rise_count/cycles
let charge_vdd = -q_vdd/cycles
let charge_va = q_va/cycles
let ring_charge = q_ring/cycles
let points_per_period = point_count/cycles
echo "ring_frequency = $&ring_frequency"
echo "output_frequency = $&output_frequency"
echo "edges_per_period = $&edges_per_period"
echo "charge_vdd = $&charge_vdd"
echo "charge_va = $&charge_va"
echo "ring_charge = $&ring_charge"
echo "points_per_period = $&points_per_period"

* Collapse va with en low at 30 us and read the idle current
echo "ring_ls: collapsed-va run"
alterparam t_off=30u
reset
tran 0.1u 90u 0 0.5u uic
meas tran idle_vdd avg i(Vls) from=60u to=90u
meas tran idle_va avg i(Vmeter) from=60u to=90u
meas tran idle_out avg v(clk) from=60u to=90u
let en_low_current_vdd = -idle_vdd
let en_low_current_va = idle_va
echo "en_low_current_vdd = $&en_low_current_vdd"
echo "en_low_current_va = $&en_low_current_va"
echo "en_low_output = $&idle_out"
.endc

.end
