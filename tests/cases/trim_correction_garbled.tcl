# Second-order correction of the two-point trim line, in 1/C
set ::kadrix::trim::correction -2.9e-3x
