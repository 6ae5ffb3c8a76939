* rppd misspelled as an unknown subcircuit
.lib cornerRES.lib res_typ

V1 in 0 1.0
XR1 in 0 0 rppdx w=1e-6 l=10e-6

.control
op
let resistance = -1/i(V1)
print resistance
.endc
.end
