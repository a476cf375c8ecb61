magic
tech ihp-sg13g2
timestamp 0
<< ndiff >>
rect 100 0 15O 20
<< end >>
