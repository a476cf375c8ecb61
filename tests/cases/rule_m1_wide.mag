magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 150 20
<< psubdiff >>
rect 0 0 40 40
<< metal1 >>
rect 1000 0 1060 300
rect 1080 0 1096 300
<< end >>
