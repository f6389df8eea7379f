* KADRIX core blocks
* The power bench includes these lines at top level to read each block's current.

* Bias and CTAT reference
xbias vdd vss en ibias vb nbias run kadrix_bias

* Regulators, reference trimmed and sensor at unity
xreg_ref vdd vss en vb nbias trim0 trim1 trim2 vss va_ref kadrix_reg
xreg_sen vdd vss en vb nbias vss vss vss vdd va_sen kadrix_reg

* Matched rings, held by run until va has risen
xring_ref va_ref vss osc_ref run kadrix_ring
xring_sen va_sen vss osc_sen run kadrix_ring

* Estimate wire loads of the shared nets
* vb and nbias cross the centre line to both regulators, and run to both
* rings, about 150 um each.
xwire_vb vb vss cparasitic C=15f
xwire_nbias nbias vss cparasitic C=15f
xwire_run run vss cparasitic C=15f
xwire_va_ref va_ref vss cparasitic C=8f
xwire_va_sen va_sen vss cparasitic C=8f
