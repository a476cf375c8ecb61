* the model's line loads: a small extracted netlist, capacitance only
.subckt ctrl A B
R1 A B 1k
.ends ctrl
.subckt array RBL15 RWL15 RBL3 VSS
X1 RBL3 RWL15 x VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RBL15 VSS 10f
Cw1 RWL15 RBL15 2.5e-15
Cw2 RWL15 VSS 0.5fF
.ends array
