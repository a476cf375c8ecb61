magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 2500 0 2550 20
<< psubdiff >>
rect 0 0 40 40
<< end >>
