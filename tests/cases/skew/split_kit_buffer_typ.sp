* arq_split_1 driven by the kit's sg13g2_buf_1, itself driven by a sg13g2_buf_1, at typ, 5 fF on A and on each rail
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include "{netlist}"
.include "{buffer}"

xfirst mid in vdd vss sg13g2_buf_1
xsecond a mid vdd vss sg13g2_buf_1
xsplit a q q_n vdd vss arq_split_1

vdd vdd 0 1.2
vss vss 0 0

* the buffers take ports in the order X A VDD VSS of the extracted netlist; straight ramps of 50 ps
* into the first buffer, rising at 0.3 ns and falling at 1.5 ns
vin in 0 pwl(0 0 0.3n 0 0.35n 1.2 1.5n 1.2 1.55n 0)

ca a 0 5f
cq q 0 5f
cq_n q_n 0 5f

.tran 1p 2.6n 0 1p

.meas tran a_rise_to_q trig v(a) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran a_rise_to_q_n trig v(a) val=0.6 rise=1 targ v(q_n) val=0.6 fall=1
.meas tran a_fall_to_q trig v(a) val=0.6 fall=1 targ v(q) val=0.6 fall=1
.meas tran a_fall_to_q_n trig v(a) val=0.6 fall=1 targ v(q_n) val=0.6 rise=1
.meas tran a_rise_slew trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1

.end
