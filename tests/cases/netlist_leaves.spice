* Test input: leaf cells only, with names that start like the core's
.subckt kadrix_core_blocks a b
.ends kadrix_core_blocks
* .subckt kadrix_core in a comment
xcore a b kadrix_core
.subckt kadrix_ring va vss out run
.ends kadrix_ring
