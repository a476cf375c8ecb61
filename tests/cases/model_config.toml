# a configuration's benches, for the model bench's reading of the access bench's post command
[library]
cells = ["bitcell"]

[[bench]]
name = "pattern"
deck = "benches/pattern.sp"
post = "tclsh tools/readback.tcl checker"
minutes = 60

[[bench]]
name = "hsnm"
deck = "benches/hsnm.sp"

[[bench]]
name = "access"
deck = "benches/access.sp"
post = "tclsh tools/readback.tcl access"
minutes = 30

[spice]
options = "method=trap klu"
