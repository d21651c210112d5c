* one arq_merge_dcvspg_1 between two arq_drbuf_1 at typ, carry rising at 0.1 ns and falling at 5.1 ns
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include "{merge}"
.include "{buffer}"

vdd vdd 0 1.2
vss vss 0 0

* 0.05 ns from 20% to 80% is a 0.083333 ns ramp
vin in 0 pwl(0 0 0.1n 0 0.183333n 1.2 5.1n 1.2 5.183333n 0)
vin_n in_n 0 pwl(0 1.2 0.1n 1.2 0.183333n 0 5.1n 0 5.183333n 1.2)

* G = 0 and P = 1, so GO follows GI
vg g 0 0
vg_n g_n 0 1.2
vp p 0 1.2
vp_n p_n 0 0
vpi pi 0 1.2
vpi_n pi_n 0 0

xdrive in in_n gi gi_n vdd vss arq_drbuf_1
xmerge g g_n p p_n gi gi_n pi pi_n go go_n po po_n vdd vss arq_merge_dcvspg_1
xload go go_n load load_n vdd vss arq_drbuf_1
cload load 0 2f
cload_n load_n 0 2f

* a 1 ps step bound, tighter than the study's
.tran 1p 10n 0 1p

* crossing times, subtracted in the test
.meas tran gi_up when v(gi)=0.6 rise=1
.meas tran go_up when v(go)=0.6 rise=1
.meas tran gi_down when v(gi)=0.6 fall=1
.meas tran go_down when v(go)=0.6 fall=1

.end
