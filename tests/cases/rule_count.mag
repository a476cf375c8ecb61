magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 113 20
rect 126 0 140 20
<< nmos >>
rect 113 0 126 20
<< psubdiff >>
rect 0 0 40 40
<< end >>
