* arq_pg_dcvspg_1, supply energy at typ, A switching at 0.01 ns with 50 fF on every output and B=1
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

xpg a a_n b b_n g g_n p p_n vdd vss arq_pg_dcvspg_1

vdd vdd 0 1.2
vss vss 0 0

* 0.01 ns from 20% to 80% is a 0.016667 ns ramp; A rises at 0.1 ns and falls at 5.1 ns
va a 0 pwl(0 0 0.1n 0 0.116667n 1.2 5.1n 1.2 5.116667n 0)
va_n a_n 0 pwl(0 1.2 0.1n 1.2 0.116667n 0 5.1n 0 5.116667n 1.2)
vb b 0 1.2
vb_n b_n 0 0

cg g 0 50f
cg_n g_n 0 50f
cp p 0 50f
cp_n p_n 0 50f

.tran 1p 10n 0 2p

* A rises in the first window and falls in the second
.meas tran vdd_charge_a_rise integ i(vdd) from=0 to=5n
.meas tran vdd_charge_a_fall integ i(vdd) from=5n to=10n

.meas tran g_after_rise find v(g) at=4.99n
.meas tran g_n_after_rise find v(g_n) at=4.99n
.meas tran p_after_rise find v(p) at=4.99n
.meas tran p_n_after_rise find v(p_n) at=4.99n
.meas tran g_after_fall find v(g) at=9.99n
.meas tran g_n_after_fall find v(g_n) at=9.99n
.meas tran p_after_fall find v(p) at=9.99n
.meas tran p_n_after_fall find v(p_n) at=9.99n

.end
