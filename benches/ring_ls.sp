KADRIX ring and level shifter
* swap the library lines, vdd and temp for the ss and ff corners, and the clk threshold of vdd/2 below
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/kadrix_ring.spice
.include ../build/xschem/kadrix_ls.spice
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-17
.temp 27
.param vdd=1.2

* supplies
Vls vls 0 {vdd}
Vbuf vbuf 0 {vdd}

* ring supply: 0.25 V, then 0.5 V, then collapsed as with en low
Vsupply supply 0 pwl(0 0 5u 0.25 800u 0.25 805u 0.5 850u 0.5 855u 0)
Rsupply supply va_node 10k
Cdecouple va_node 0 2p
Vring va_node va 0

* block under test and its load
Xring va 0 tap kadrix_ring
Xls vls 0 va tap clk kadrix_ls
Xbuf clk_buf clk vbuf 0 sg13g2_buf_1
Cload clk_buf 0 5f

.control
run

* ring period and level shifter output period, three cycles at 0.25 V and ten at 0.5 V
meas tran ring_low trig v(tap) val=0.125 rise=2 td=200u targ v(tap) val=0.125 rise=5 td=200u
meas tran clk_low trig v(clk) val=0.6 rise=2 td=200u targ v(clk) val=0.6 rise=5 td=200u
meas tran ring_high trig v(tap) val=0.25 rise=3 td=815u targ v(tap) val=0.25 rise=13 td=815u
meas tran clk_high trig v(clk) val=0.6 rise=3 td=815u targ v(clk) val=0.6 rise=13 td=815u

* charge drawn over the same windows
meas tran start_low when v(tap)=0.125 rise=2 td=200u
meas tran stop_low when v(tap)=0.125 rise=5 td=200u
meas tran start_high when v(tap)=0.25 rise=3 td=815u
meas tran stop_high when v(tap)=0.25 rise=13 td=815u
meas tran ls_charge_low integ i(Vls) from=$&start_low to=$&stop_low
meas tran ls_charge_high integ i(Vls) from=$&start_high to=$&stop_high
meas tran ring_charge_low integ i(Vring) from=$&start_low to=$&stop_low
meas tran ring_charge_high integ i(Vring) from=$&start_high to=$&stop_high
meas tran ls_idle avg i(Vls) from=870u to=900u

* report in hertz, coulombs per cycle and amperes
let f_low = 3/ring_low
let f_high = 10/ring_high
let edges_per_period_low = ring_low/clk_low
let edges_per_period_high = ring_high/clk_high
let ls_cycle_charge_low = -ls_charge_low/3
let ls_cycle_charge_high = -ls_charge_high/10
let ls_current_150k_low = ls_cycle_charge_low*150e3
let ls_current_150k_high = ls_cycle_charge_high*150e3
let ring_current_low = ring_charge_low/ring_low
let ring_current_high = ring_charge_high/ring_high
let ls_idle_current = -ls_idle
print f_low f_high edges_per_period_low edges_per_period_high
print ls_cycle_charge_low ls_cycle_charge_high ls_current_150k_low ls_current_150k_high
print ring_current_low ring_current_high ls_idle_current
quit
.endc

.tran 50n 900u 0 60n uic
.end
