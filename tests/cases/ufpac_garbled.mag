magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 221 63 255
rect 121 289 155
