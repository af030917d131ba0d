magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -283 272 -191 278
<< end >>
