* three whole cycles, written out for tools/measure.py and the plot of make typ
.control
save v(stim) v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
tran 20n 137.25u
let ielectrode = (v(stim) - v(e)) / 1k
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd) v(stim) ielectrode
.endc
