KADRIX start cell frequency shift

* Use the configuration's options; corner.inc sets the corner, the supplies and
* the run length.
.option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-16 trtol=2
.include corner.inc
.include kadrix_ring.spice

* One inverter of the ring as it was before the start cell
.subckt plain_stage va vss in out
XM1 out_p1 in va va sg13_lv_pmos w=0.15u l=0.8u ng=1 m=1
XM2 out_p2 in out_p1 va sg13_lv_pmos w=0.15u l=0.8u ng=1 m=1
XM3 out in out_p2 va sg13_lv_pmos w=0.15u l=0.8u ng=1 m=1
XM4 out in out_n1 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=1
XM5 out_n1 in out_n2 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=1
XM6 out_n2 in vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 m=1
XC1 out vss cap_cmim w=3.3e-6 l=3.3e-6 m=1
XC2 out_p1 vss cparasitic C=0.5f
XC3 out_p2 vss cparasitic C=0.5f
XC4 out_n1 vss cparasitic C=0.5f
XC5 out_n2 vss cparasitic C=0.5f
XC6 out vss cparasitic C=6f
.ends

.subckt plain_ring va vss out
Xstage1 va vss out stage1 plain_stage
Xstage2 va vss stage1 stage2 plain_stage
Xstage3 va vss stage2 stage3 plain_stage
Xstage4 va vss stage3 stage4 plain_stage
Xstage5 va vss stage4 out plain_stage
.ends

* First inverter of the level shifter, the load on each tap
.subckt ls_input va vss in
XM1 sharp1 in va va sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM2 sharp1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

* Feed each ring from one source through its own 10 kOhm and 2 pF
* Separate feeds keep the rings from pulling each other through the supply.
Vsupply supply 0 PWL(0 0 2u {va})
Rstart supply va_start 10k
Cstart va_start 0 2p
Rplain supply va_plain 10k
Cplain va_plain 0 2p
Vstart_meter va_start va_start_ring 0
Vplain_meter va_plain va_plain_ring 0

* Release the start cell at 10 us through 10 kOhm with a 100 ns edge
Vdd vdd 0 PWL(0 0 2u {vdd})
Vrun run_source 0 PWL(0 0 10u 0 10.1u {vdd})
Rrun run_source run 10k

Xstart va_start_ring 0 tap_start run kadrix_ring
Xplain va_plain_ring 0 tap_plain plain_ring
Xload_start va_start 0 tap_start ls_input
Xload_plain va_plain 0 tap_plain ls_input

* Start the plain ring off its balance point
.ic v(tap_plain)=0.05

.save v(tap_start) v(tap_plain) v(va_start) v(va_plain) i(Vstart_meter) i(Vplain_meter)

.control
set num_threads=1
let half_va = va/2
let cycles = 20

echo "start_shift: running to $&t_active s"
tran 0.1u $&t_active 0 0.5u uic

* Time twenty periods of each ring after five to settle
meas tran start_first when v(tap_start)=$&half_va rise=5
meas tran start_last when v(tap_start)=$&half_va rise=25
meas tran plain_first when v(tap_plain)=$&half_va rise=5
meas tran plain_last when v(tap_plain)=$&half_va rise=25
meas tran va_start_mean avg v(va_start) from=start_first to=start_last
meas tran va_plain_mean avg v(va_plain) from=plain_first to=plain_last
meas tran i_start avg i(Vstart_meter) from=start_first to=start_last
meas tran i_plain avg i(Vplain_meter) from=plain_first to=plain_last

* Report both frequencies and the shift
let f_start = cycles/(start_last - start_first)
let f_plain = cycles/(plain_last - plain_first)
let shift_pct = 100*(f_start/f_plain - 1)
let va_difference_uv = 1e6*(va_start_mean - va_plain_mean)
let ring_current_start_na = 1e9*i_start
let ring_current_plain_na = 1e9*i_plain
echo "f_start_hz = $&f_start"
echo "f_plain_hz = $&f_plain"
echo "shift_pct = $&shift_pct"
echo "va_difference_uv = $&va_difference_uv"
echo "ring_current_start_na = $&ring_current_start_na"
echo "ring_current_plain_na = $&ring_current_plain_na"
.endc

.end
