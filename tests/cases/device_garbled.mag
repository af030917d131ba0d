magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect -333 -188 -299
rect -17 x 17 188
<< end >>
