* divider from included files and a library section outside the run folder
.lib cornerRES.lib res_typ
.INCLUDE "KIT/outer.inc"
.Lib 'KIT/parts.lib' bias

V1 in 0 1.0
X1 in mid divider

.control
op
let ratio = v(mid)/v(in)
print ratio
.endc
.end
