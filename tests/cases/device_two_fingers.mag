magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiffc >>
rect -333 -188 -299 188
<< viali >>
rect -333 -188 -299 188
rect -17 -188 17 188
rect -271 238 -203 272
<< metal1 >>
rect -283 272 -191 278
<< end >>
