magic
tech sky130A
magscale 1 2
<< psubdiff >>
rect -120 -120 2120 0
rect -120 2000 2120 2120
rect -120 0 0 2000
rect 2000 0 2120 1999
<< end >>
