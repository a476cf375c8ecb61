magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 150 20
<< psubdiff >>
rect 0 0 40 40
<< metal2 >>
rect 1000 0 1050 300
rect 1072 0 1092 300
<< end >>
