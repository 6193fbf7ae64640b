* stand-in study deck: its option and tran lines
.option noinit klu method=gear chgtol=1e-16
.control
tran 1e-12 6.66667e-09 0 1e-12
.endc
.end
