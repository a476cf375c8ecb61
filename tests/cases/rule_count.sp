* two transistors where rule_count.mag draws one
.subckt rule_count d g s
X1 d g s 0 sg13_lv_nmos w=0.2u l=0.13u
X2 d g s 0 sg13_lv_nmos w=0.2u l=0.13u
.ends
