magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 1934 0 1950 300
rect 2095 0 2111 300
rect 2000 0 2060 300
<< psubdiff >>
rect 0 -1000 40 1000
<< ndiff >>
rect 1160 0 1240 20
use rule_known_sub  rule_known_sub_0
timestamp 0
transform 1 0 460 0 1 0
box 0 0 80 20
<< end >>
