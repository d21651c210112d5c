* arq_pg_dcvspg_1, leakage at typ with A=1 and B=0
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

xpg a a_n b b_n g g_n p p_n vdd vss arq_pg_dcvspg_1

vdd vdd 0 1.2
vss vss 0 0
va a 0 1.2
va_n a_n 0 0
vb b 0 0
vb_n b_n 0 1.2

.control
op
print v(vdd) v(vss) v(a) v(a_n) v(b) v(b_n)
print i(vdd) i(vss) i(va) i(va_n) i(vb) i(vb_n)
.endc

.end
