# Prints the drawn cells of cells/library.tcl, one a line.
source [file join [file dirname [info script]] library.tcl]
puts [join [ufpac::drawn_cells] \n]
