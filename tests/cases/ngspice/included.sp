* rppd from a file written beside the deck
.lib cornerRES.lib res_typ
.include divider.inc

V1 in 0 1.0
X1 in mid divider

.control
op
let ratio = v(mid)/v(in)
print ratio
.endc
.end
