magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 160 40
<< end >>
