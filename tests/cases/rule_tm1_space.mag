magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 150 20
<< psubdiff >>
rect 0 0 40 40
<< metal6 >>
rect 1000 0 1200 500
rect 1300 0 1500 500
<< end >>
