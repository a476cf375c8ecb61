magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 150 20
<< psubdiff >>
