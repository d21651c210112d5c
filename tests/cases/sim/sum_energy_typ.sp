* arq_sum_dcvspg_1, supply energy at typ, C switching at 0.01 ns with 50 fF on both outputs, A=1 and B=0
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

xsum a a_n b b_n c c_n s s_n vdd vss arq_sum_dcvspg_1

vdd vdd 0 1.2
vss vss 0 0

va a 0 1.2
va_n a_n 0 0
vb b 0 0
vb_n b_n 0 1.2

* 0.01 ns from 20% to 80% is a 0.016667 ns ramp; C rises at 0.1 ns and falls at 5.1 ns
vc c 0 pwl(0 0 0.1n 0 0.116667n 1.2 5.1n 1.2 5.116667n 0)
vc_n c_n 0 pwl(0 1.2 0.1n 1.2 0.116667n 0 5.1n 0 5.116667n 1.2)

cs s 0 50f
cs_n s_n 0 50f

.tran 1p 10n 0 2p

* C rises in the first window and falls in the second
.meas tran vdd_charge_c_rise integ i(vdd) from=0 to=5n
.meas tran vdd_charge_c_fall integ i(vdd) from=5n to=10n

.meas tran s_after_rise find v(s) at=4.99n
.meas tran s_n_after_rise find v(s_n) at=4.99n
.meas tran s_after_fall find v(s) at=9.99n
.meas tran s_n_after_fall find v(s_n) at=9.99n

.end
