* arq_sum_dcvspg_1, supply energy at slow, A switching at 0.01 ns with 50 fF on both outputs, B=0 and C=0
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 125
.include "{netlist}"

xsum a a_n b b_n c c_n s s_n vdd vss arq_sum_dcvspg_1

vdd vdd 0 1.08
vss vss 0 0

* 0.01 ns from 20% to 80% is a 0.016667 ns ramp; A rises at 0.1 ns and falls at 5.1 ns
va a 0 pwl(0 0 0.1n 0 0.116667n 1.08 5.1n 1.08 5.116667n 0)
va_n a_n 0 pwl(0 1.08 0.1n 1.08 0.116667n 0 5.1n 0 5.116667n 1.08)
vb b 0 0
vb_n b_n 0 1.08
vc c 0 0
vc_n c_n 0 1.08

cs s 0 50f
cs_n s_n 0 50f

.tran 1p 10n 0 2p

* A rises in the first window and falls in the second
.meas tran vdd_charge_a_rise integ i(vdd) from=0 to=5n
.meas tran vdd_charge_a_fall integ i(vdd) from=5n to=10n

.meas tran s_after_rise find v(s) at=4.99n
.meas tran s_n_after_rise find v(s_n) at=4.99n
.meas tran s_after_fall find v(s) at=9.99n
.meas tran s_n_after_fall find v(s_n) at=9.99n

.end
