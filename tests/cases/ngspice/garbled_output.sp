* wrdata table with a text line appended
.lib cornerRES.lib res_typ

V1 in 0 dc 0 ac 1
XR1 in out 0 rppd w=1e-6 l=10e-6
C1 out 0 100f

.control
ac dec 10 1e8 1e11
wrdata response.txt vdb(out)
echo "not a number" >> response.txt
.endc
.end
