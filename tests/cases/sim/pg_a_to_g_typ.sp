* arq_pg_dcvspg_1, A to G at typ, 0.05 ns input transition, 2 fF on every output
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

xpg a a_n b b_n g g_n p p_n vdd vss arq_pg_dcvspg_1

vdd vdd 0 1.2
vss vss 0 0

* 0.05 ns from 20% to 80% is a 0.08333 ns ramp; A rises at 0.2 ns and falls at 1.2 ns
va a 0 pwl(0 0 0.2n 0 0.28333n 1.2 1.2n 1.2 1.28333n 0)
va_n a_n 0 pwl(0 1.2 0.2n 1.2 0.28333n 0 1.2n 0 1.28333n 1.2)
vb b 0 1.2
vb_n b_n 0 0

cg g 0 2f
cg_n g_n 0 2f
cp p 0 2f
cp_n p_n 0 2f

.tran 1p 2.4n 0 2p

.meas tran a_to_g_rise trig v(a) val=0.6 rise=1 targ v(g) val=0.6 rise=1
.meas tran a_to_g_fall trig v(a) val=0.6 fall=1 targ v(g) val=0.6 fall=1

.end
