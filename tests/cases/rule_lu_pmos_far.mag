magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 150 20
<< pdiff >>
rect 2500 0 2550 20
<< psubdiff >>
rect 0 0 40 40
<< nsubdiff >>
rect 0 100 40 140
<< end >>
