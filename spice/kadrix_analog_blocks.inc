* KADRIX level shifters and clock loads
* The power bench includes these lines at top level to read each block's current.

* Level shifters to vdd
xls_ref vdd vss va_ref en osc_ref ls_ref kadrix_ls
xls_sen vdd vss va_sen en osc_sen ls_sen kadrix_ls

* Load each shifter with one clock buffer on the logic supply
xbuf_ref clk_ref ls_ref vddd vss sg13g2_buf_1
xbuf_sen clk_sen ls_sen vddd vss sg13g2_buf_1

* Estimate wire loads of the clock nets to the logic
xwire_ls_ref ls_ref vss cparasitic C=5f
xwire_ls_sen ls_sen vss cparasitic C=5f
