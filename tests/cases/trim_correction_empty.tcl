# Second-order correction of the two-point trim line, in 1/C
