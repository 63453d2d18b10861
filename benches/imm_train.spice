* three cycles after the impedance probe, with a bench charge pulse in the first cathodic phase
* The first cathodic tick is tick 288 after EN rises (144.25 us), after the probe's 100-tick
* short. The pulse runs 2 to 6 us into that phase, where the sink holds the series current,
* so its whole charge (C times preset) stays on the electrode capacitor.
.param train_at=144.25u
.param preset_current={preset*10n/load/4u}
IPRESET ret e pwl(0 0 {train_at+2u} 0 {train_at+2u+10n} {preset_current}
+ {train_at+6u} {preset_current} {train_at+6u+10n} 0)

.control
save v(stim) v(e) v(ret) v(q2) v(q1) v(q0) v(vddd)
tran 20n 279.25u
set wr_singlescale
set wr_vecnames
wrdata cycles.txt v(e) v(ret) v(q2) v(q1) v(q0) v(vddd) v(stim)
.endc
