* stand-in deck without a method, which ngspice then integrates with the trapezoidal rule
.option noinit
.control
tran 1e-12 2e-09 0 2e-12
.endc
.end
