* arq_tiehi_1 and arq_tielo_1, leakage by device terminal at typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* arq_tiehi_1 as extracted, a 0 V source in every terminal
xhi_n hi_n_d hi_n_g hi_n_s hi_n_b sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
xhi_p hi_p_d hi_p_g hi_p_s hi_p_b sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
vhi_n_d hi_tie hi_n_d 0
vhi_n_g hi_tie hi_n_g 0
vhi_n_s 0 hi_n_s 0
vhi_n_b 0 hi_n_b 0
vhi_p_d hi_vdd hi_p_d 0
vhi_p_g hi_tie hi_p_g 0
vhi_p_s hi_y hi_p_s 0
vhi_p_b hi_vdd hi_p_b 0
vhi_vdd hi_vdd 0 1.2
chi_y hi_y 0 1f

* arq_tielo_1 as extracted, a 0 V source in every terminal
xlo_n lo_n_d lo_n_g lo_n_s lo_n_b sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
xlo_p lo_p_d lo_p_g lo_p_s lo_p_b sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
vlo_n_d 0 lo_n_d 0
vlo_n_g lo_tie lo_n_g 0
vlo_n_s lo_y lo_n_s 0
vlo_n_b 0 lo_n_b 0
vlo_p_d lo_vdd lo_p_d 0
vlo_p_g lo_tie lo_p_g 0
vlo_p_s lo_tie lo_p_s 0
vlo_p_b lo_vdd lo_p_b 0
vlo_vdd lo_vdd 0 1.2
clo_y lo_y 0 1f

* a junction of ngspice's own diode model, which puts gmin across it, reverse biased beside the cells
vprobe probe 0 1.2
dprobe 0 probe probe_junction
.model probe_junction d is=1e-22

.control
op
print v(hi_vdd) v(hi_tie) v(hi_y) v(lo_vdd) v(lo_tie) v(lo_y) v(probe)
print i(vhi_vdd) i(vhi_n_d) i(vhi_n_g) i(vhi_n_s) i(vhi_n_b) i(vhi_p_d) i(vhi_p_g) i(vhi_p_s) i(vhi_p_b)
print i(vlo_vdd) i(vlo_n_d) i(vlo_n_g) i(vlo_n_s) i(vlo_n_b) i(vlo_p_d) i(vlo_p_g) i(vlo_p_s) i(vlo_p_b)
print i(vprobe)

* gate current of each cell's output device, as the model splits it
print @n.xhi_p.nsg13_lv_pmos[igs] @n.xhi_p.nsg13_lv_pmos[igd] @n.xhi_p.nsg13_lv_pmos[igb]
print @n.xlo_n.nsg13_lv_nmos[igs] @n.xlo_n.nsg13_lv_nmos[igd] @n.xlo_n.nsg13_lv_nmos[igb]

* tolerances far below the currents read; abstol much under 1e-16 A stalls the plain operating point
option gmin=1e-18 abstol=1e-16 reltol=1e-6
op
let tight_hi_vdd = i(vhi_vdd)
let tight_lo_vdd = i(vlo_vdd)
let tight_probe = i(vprobe)
print tight_hi_vdd tight_lo_vdd tight_probe
.endc

.end
