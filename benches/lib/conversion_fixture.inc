* KADRIX conversion fixture
* The conversion bench includes this after the header, the cells and the
* co-simulation wrapper, once for each temperature.

* Hold trtol at the configuration's value, which XSPICE bridges would set to 1
.option xtrtol=2

* The bench writes the solver and tolerance options after this fixture.

* Supplies and bench current
* Both supplies ramp up in 2 us and the run starts from zero with uic,
* because an operating point leaves the rings and level shifters metastable.
* The bench current comes from a sink with 10 GOhm and 100 fF across it.
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vdd})
Ibias ibias 0 5n
Rbias ibias 0 10G
Cbias ibias 0 100f

* Drive the control inputs through 10 kOhm into kit buffers
* en rises at 20 us and rst_n at 30 us. start is a single 0.8 us pulse at
* 50 us, before the start cell releases the rings, so the conversion runs
* from en rising with the start request waiting for ready.
Ven en_source 0 PWL(0 0 20u 0 20.1u {vdd})
Ren en_source en_in 10k
xbuf_en en en_in vddd 0 sg13g2_buf_1
Vrst rst_source 0 PWL(0 0 30u 0 30.1u {vdd})
Rrst rst_source rst_in 10k
xbuf_rst rst_n rst_in vddd 0 sg13g2_buf_1
Vstart start_source 0 PWL(0 0 50u 0 50.1u {vdd} 50.9u {vdd} 51u 0)
Rstart start_source start_in 10k
xbuf_start start start_in vddd 0 sg13g2_buf_1

* Hold the typical flattest trim code
.param trim_code=3
Vtrim0 trim0_source 0 {vdd*(floor(trim_code/1)%2)}
Rtrim0 trim0_source trim0 10k
Vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)%2)}
Rtrim1 trim1_source trim1 10k
Vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)%2)}
Rtrim2 trim2_source trim2 10k

* Tie ncount to 64 and test low through 10 kOhm
Rn6 ncount6 vddd 10k
Rn0 ncount0 0 10k
Rn1 ncount1 0 10k
Rn2 ncount2 0 10k
Rn3 ncount3 0 10k
Rn4 ncount4 0 10k
Rn5 ncount5 0 10k
Rn7 ncount7 0 10k
Rn8 ncount8 0 10k
Rn9 ncount9 0 10k
Rn10 ncount10 0 10k
Rn11 ncount11 0 10k
Rn12 ncount12 0 10k
Rn13 ncount13 0 10k
Rn14 ncount14 0 10k
Rn15 ncount15 0 10k
Rtest test 0 10k

* Logic under test, after the macro lines that the bench writes
xctrl clk_ref clk_sen en rst_n start
+ ncount0 ncount1 ncount2 ncount3 ncount4 ncount5 ncount6 ncount7
+ ncount8 ncount9 ncount10 ncount11 ncount12 ncount13 ncount14 ncount15
+ test
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ done ref_test vddd 0
+ kadrix_ctrl_cosim vdd={vdd}
