magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 460 0 540 20
rect 1160 0 1240 20
<< psubdiff >>
rect 0 -1000 40 1000
<< metal1 >>
rect 2000 0 2060 300
rect 2095 0 2111 300
rect 1934 0 1950 300
<< end >>
