* arq_split_1, A to Q and Q_N at typ, 0.05 ns input transition, 5 fF on each rail
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include "{netlist}"

xsplit a q q_n vdd vss arq_split_1

vdd vdd 0 1.2
vss vss 0 0

* 0.05 ns from 20% to 80% is a 0.08333 ns ramp; A rises at 0.3 ns and falls at 1.5 ns
va a 0 pwl(0 0 0.3n 0 0.38333n 1.2 1.5n 1.2 1.58333n 0)

cq q 0 5f
cq_n q_n 0 5f

* a 1 ps step bound, tighter than the bench's
.tran 1p 2.6n 0 1p

.meas tran a_rise_to_q trig v(a) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran a_rise_to_q_n trig v(a) val=0.6 rise=1 targ v(q_n) val=0.6 fall=1
.meas tran a_fall_to_q trig v(a) val=0.6 fall=1 targ v(q) val=0.6 fall=1
.meas tran a_fall_to_q_n trig v(a) val=0.6 fall=1 targ v(q_n) val=0.6 rise=1

.end
