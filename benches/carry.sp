* carry through 8 arq_merge_dcvspg_1 with an arq_drbuf_1 after every second merge

.param ramp = {0.05n / 0.6}
.param rise_at = 0.1n
.param fall_at = 5.1n

* one merge passing GI to GO, with G, P and PI from its own ties
* each merge has ties of its own, since one pair of weak ties shared by all eight is lifted by the rising
* carry and pulled down by the falling one, which makes the rising carry faster than a firm level would
.subckt stage gi gi_n go go_n vdd
xtiehi hi vdd 0 arq_tiehi_1
xtielo lo vdd 0 arq_tielo_1
xmerge lo hi hi lo gi gi_n hi lo go go_n po po_n vdd 0 arq_merge_dcvspg_1
* start PO and PO_N at the levels the ties hold them to; at slow the operating point finds them otherwise
* only by source stepping
.nodeset v(po)={vdd} v(po_n)=0
.ends

vvdd vdd 0 {vdd}

* driver, inputs ramped 20% to 80% in 0.05 ns
vin in 0 pwl(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)
vin_n in_n 0 pwl(0 {vdd} {rise_at} {vdd} {rise_at + ramp} 0 {fall_at} 0 {fall_at + ramp} {vdd})
xdrive in in_n c0 c0_n vdd 0 arq_drbuf_1

* chain
xstage1 c0 c0_n go1 go1_n vdd stage
xstage2 go1 go1_n go2 go2_n vdd stage
xbuffer2 go2 go2_n c2 c2_n vdd 0 arq_drbuf_1
xstage3 c2 c2_n go3 go3_n vdd stage
xstage4 go3 go3_n go4 go4_n vdd stage
xbuffer4 go4 go4_n c4 c4_n vdd 0 arq_drbuf_1
xstage5 c4 c4_n go5 go5_n vdd stage
xstage6 go5 go5_n go6 go6_n vdd stage
xbuffer6 go6 go6_n c6 c6_n vdd 0 arq_drbuf_1
xstage7 c6 c6_n go7 go7_n vdd stage
xstage8 go7 go7_n go8 go8_n vdd stage

* load
xload go8 go8_n load load_n vdd 0 arq_drbuf_1
cload load 0 2f
cload_n load_n 0 2f

* solver, step bound and stop time of the buffer depth study, so that the two compare
.option method=gear noinit
.tran 1p 10n 0 5p

* carry delay
.meas tran rise trig v(c0) val={vdd / 2} rise=1 targ v(go8) val={vdd / 2} rise=1
.meas tran fall trig v(c0) val={vdd / 2} fall=1 targ v(go8) val={vdd / 2} fall=1
.meas tran stage_ps param='max(rise, fall) / 8 * 1e12'

* tie levels, the lowest of the eight ties high and the highest of the eight ties low
.meas tran tiehi_min_v min
+ par('min(min(min(v(xstage1.hi), v(xstage2.hi)), min(v(xstage3.hi), v(xstage4.hi))),
+ min(min(v(xstage5.hi), v(xstage6.hi)), min(v(xstage7.hi), v(xstage8.hi))))') from=0 to=10n
.meas tran tielo_max_v max
+ par('max(max(max(v(xstage1.lo), v(xstage2.lo)), max(v(xstage3.lo), v(xstage4.lo))),
+ max(max(v(xstage5.lo), v(xstage6.lo)), max(v(xstage7.lo), v(xstage8.lo))))') from=0 to=10n

.end
