kadrix_ctrl co-simulation smoke test

.param vdd=1.2
.csparam threshold={vdd/2}
.option num_threads=1
.option method=gear reltol=1e-4

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/benches/lib/kadrix_ctrl_cosim.spice

.model kadrix_ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/kadrix_ctrl.vvp"]

* Supply
vsupply vdd 0 {vdd}

* Drive clocks and controls through 10 kOhm into kit buffers
vref ref_src 0 pulse(0 {vdd} 3u 100n 100n 4.9u 10u)
rref ref_src ref_in 10k
xbref clk_ref ref_in vdd 0 sg13g2_buf_1

vsen sen_src 0 pulse(0 {vdd} 7u 100n 100n 12.4u 25u)
rsen sen_src sen_in 10k
xbsen clk_sen sen_in vdd 0 sg13g2_buf_1

ven en_src 0 pwl(0 0 20u 0 20.1u {vdd})
ren en_src en_in 10k
xben en en_in vdd 0 sg13g2_buf_1

vrst rst_src 0 pwl(0 0 30u 0 30.1u {vdd})
rrst rst_src rst_in 10k
xbrst rst_n rst_in vdd 0 sg13g2_buf_1

* Pulse start for 0.8 us before warm-up ends
vstart start_src 0 pwl(0 0 200u 0 200.1u {vdd} 200.9u {vdd} 201u 0)
rstart start_src start_in 10k
xbstart start start_in vdd 0 sg13g2_buf_1

* Tie ncount to 64 and test low
rtie_hi ncount6 vdd 1k
rtie0 ncount0 0 1k
rtie1 ncount1 0 1k
rtie2 ncount2 0 1k
rtie3 ncount3 0 1k
rtie4 ncount4 0 1k
rtie5 ncount5 0 1k
rtie7 ncount7 0 1k
rtie8 ncount8 0 1k
rtie9 ncount9 0 1k
rtie10 ncount10 0 1k
rtie11 ncount11 0 1k
rtie12 ncount12 0 1k
rtie13 ncount13 0 1k
rtie14 ncount14 0 1k
rtie15 ncount15 0 1k
rtie_test test 0 1k

* Logic under test
xctrl clk_ref clk_sen en rst_n start
+ ncount0 ncount1 ncount2 ncount3 ncount4 ncount5 ncount6 ncount7
+ ncount8 ncount9 ncount10 ncount11 ncount12 ncount13 ncount14 ncount15
+ test
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ done ref_test vdd 0
+ kadrix_ctrl_cosim vdd={vdd}

.control
save done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ clk_ref clk_sen start
tran 0.2u 2.3m
let last = length(time) - 1
let code = 0
let weight = 1
foreach node code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
  let code = code + weight * (v($node)[last] gt threshold)
  let weight = weight * 2
end
let done_flag = v(done)[last] gt threshold
meas tran done_rise when v(done)=0.6 rise=1
echo "code = $&code"
echo "done = $&done_flag"
.endc

.end
