* kadrix_ctrl co-simulation wrapper

.subckt kadrix_ctrl_cosim clk_ref clk_sen en rst_n start
+ ncount0 ncount1 ncount2 ncount3 ncount4 ncount5 ncount6 ncount7
+ ncount8 ncount9 ncount10 ncount11 ncount12 ncount13 ncount14 ncount15
+ test
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ done ref_test vdd vss
+ params: vdd=1.2

* Sample the inputs at half supply
* in_low equals in_high, so an input is never unknown. An unknown clock
* would give Icarus two rising edges for one real edge.
ainputs [
+ %vd(clk_ref vss) %vd(clk_sen vss) %vd(en vss) %vd(rst_n vss)
+ %vd(start vss) %vd(ncount0 vss) %vd(ncount1 vss) %vd(ncount2 vss)
+ %vd(ncount3 vss) %vd(ncount4 vss) %vd(ncount5 vss) %vd(ncount6 vss)
+ %vd(ncount7 vss) %vd(ncount8 vss) %vd(ncount9 vss) %vd(ncount10 vss)
+ %vd(ncount11 vss) %vd(ncount12 vss) %vd(ncount13 vss) %vd(ncount14 vss)
+ %vd(ncount15 vss) %vd(test vss)
+ ] [
+ d_clk_ref d_clk_sen d_en d_rst_n d_start d_ncount0
+ d_ncount1 d_ncount2 d_ncount3 d_ncount4 d_ncount5 d_ncount6
+ d_ncount7 d_ncount8 d_ncount9 d_ncount10 d_ncount11 d_ncount12
+ d_ncount13 d_ncount14 d_ncount15 d_test
+ ] kadrix_ctrl_in
.model kadrix_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Run the logic in Icarus
* The bench supplies the d_cosim model kadrix_ctrl_logic, with the path to
* build/cosim/kadrix_ctrl.vvp, so that the path can follow the project root.
alogic [
+ d_clk_ref d_clk_sen d_en d_rst_n d_start d_ncount0
+ d_ncount1 d_ncount2 d_ncount3 d_ncount4 d_ncount5 d_ncount6
+ d_ncount7 d_ncount8 d_ncount9 d_ncount10 d_ncount11 d_ncount12
+ d_ncount13 d_ncount14 d_ncount15 d_test
+ ] [
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+ d_code6 d_code7 d_code8 d_code9 d_code10 d_code11
+ d_code12 d_code13 d_code14 d_code15 d_code16 d_code17
+ d_code18 d_code19 d_done d_ref_test
+ ] kadrix_ctrl_logic

* Drive the outputs between vss and vdd
aoutputs [
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+ d_code6 d_code7 d_code8 d_code9 d_code10 d_code11
+ d_code12 d_code13 d_code14 d_code15 d_code16 d_code17
+ d_code18 d_code19 d_done d_ref_test
+ ] [
+ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss)
+ %vd(code4 vss) %vd(code5 vss) %vd(code6 vss) %vd(code7 vss)
+ %vd(code8 vss) %vd(code9 vss) %vd(code10 vss) %vd(code11 vss)
+ %vd(code12 vss) %vd(code13 vss) %vd(code14 vss) %vd(code15 vss)
+ %vd(code16 vss) %vd(code17 vss) %vd(code18 vss) %vd(code19 vss)
+ %vd(done vss) %vd(ref_test vss)
+ ] kadrix_ctrl_out
.model kadrix_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends kadrix_ctrl_cosim
