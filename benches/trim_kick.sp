kick of the trim array at every code
* One trim a code, each loaded on TA and TB by the trim gate of a sense amplifier (sg13_lv_nmos 1/1 um).
* SAE rises at 2 ns. The figures are the change of V(TA) - V(TB) from before SAE to 3 ns after it, when
* the kick has settled at every corner. The early figures, 1 ns after SAE, show how much of it has arrived.

vdd vdd 0 {vdd}
vsae sae_source 0 pwl(0 0 2n 0 2.15n {vdd})

* code pins settle long before SAE, each through its own 1 kOhm
vhigh high_source 0 pwl(0 0 0.2n 0 0.35n {vdd})

* code 0
rsae0 sae_source sae0 500
rt3_0 0 t3_0 1k
rt2_0 0 t2_0 1k
rt1_0 0 t1_0 1k
rt0_0 0 t0_0 1k
xtrim0 ta0 tb0 sae0 t3_0 t2_0 t1_0 t0_0 vdd 0 trim
xloada0 0 ta0 0 0 sg13_lv_nmos w=1u l=1u
xloadb0 0 tb0 0 0 sg13_lv_nmos w=1u l=1u

* code 1
rsae1 sae_source sae1 500
rt3_1 0 t3_1 1k
rt2_1 0 t2_1 1k
rt1_1 0 t1_1 1k
rt0_1 high_source t0_1 1k
xtrim1 ta1 tb1 sae1 t3_1 t2_1 t1_1 t0_1 vdd 0 trim
xloada1 0 ta1 0 0 sg13_lv_nmos w=1u l=1u
xloadb1 0 tb1 0 0 sg13_lv_nmos w=1u l=1u

* code 2
rsae2 sae_source sae2 500
rt3_2 0 t3_2 1k
rt2_2 0 t2_2 1k
rt1_2 high_source t1_2 1k
rt0_2 0 t0_2 1k
xtrim2 ta2 tb2 sae2 t3_2 t2_2 t1_2 t0_2 vdd 0 trim
xloada2 0 ta2 0 0 sg13_lv_nmos w=1u l=1u
xloadb2 0 tb2 0 0 sg13_lv_nmos w=1u l=1u

* code 3
rsae3 sae_source sae3 500
rt3_3 0 t3_3 1k
rt2_3 0 t2_3 1k
rt1_3 high_source t1_3 1k
rt0_3 high_source t0_3 1k
xtrim3 ta3 tb3 sae3 t3_3 t2_3 t1_3 t0_3 vdd 0 trim
xloada3 0 ta3 0 0 sg13_lv_nmos w=1u l=1u
xloadb3 0 tb3 0 0 sg13_lv_nmos w=1u l=1u

* code 4
rsae4 sae_source sae4 500
rt3_4 0 t3_4 1k
rt2_4 high_source t2_4 1k
rt1_4 0 t1_4 1k
rt0_4 0 t0_4 1k
xtrim4 ta4 tb4 sae4 t3_4 t2_4 t1_4 t0_4 vdd 0 trim
xloada4 0 ta4 0 0 sg13_lv_nmos w=1u l=1u
xloadb4 0 tb4 0 0 sg13_lv_nmos w=1u l=1u

* code 5
rsae5 sae_source sae5 500
rt3_5 0 t3_5 1k
rt2_5 high_source t2_5 1k
rt1_5 0 t1_5 1k
rt0_5 high_source t0_5 1k
xtrim5 ta5 tb5 sae5 t3_5 t2_5 t1_5 t0_5 vdd 0 trim
xloada5 0 ta5 0 0 sg13_lv_nmos w=1u l=1u
xloadb5 0 tb5 0 0 sg13_lv_nmos w=1u l=1u

* code 6
rsae6 sae_source sae6 500
rt3_6 0 t3_6 1k
rt2_6 high_source t2_6 1k
rt1_6 high_source t1_6 1k
rt0_6 0 t0_6 1k
xtrim6 ta6 tb6 sae6 t3_6 t2_6 t1_6 t0_6 vdd 0 trim
xloada6 0 ta6 0 0 sg13_lv_nmos w=1u l=1u
xloadb6 0 tb6 0 0 sg13_lv_nmos w=1u l=1u

* code 7
rsae7 sae_source sae7 500
rt3_7 0 t3_7 1k
rt2_7 high_source t2_7 1k
rt1_7 high_source t1_7 1k
rt0_7 high_source t0_7 1k
xtrim7 ta7 tb7 sae7 t3_7 t2_7 t1_7 t0_7 vdd 0 trim
xloada7 0 ta7 0 0 sg13_lv_nmos w=1u l=1u
xloadb7 0 tb7 0 0 sg13_lv_nmos w=1u l=1u

* code 8
rsae8 sae_source sae8 500
rt3_8 high_source t3_8 1k
rt2_8 0 t2_8 1k
rt1_8 0 t1_8 1k
rt0_8 0 t0_8 1k
xtrim8 ta8 tb8 sae8 t3_8 t2_8 t1_8 t0_8 vdd 0 trim
xloada8 0 ta8 0 0 sg13_lv_nmos w=1u l=1u
xloadb8 0 tb8 0 0 sg13_lv_nmos w=1u l=1u

* code 9
rsae9 sae_source sae9 500
rt3_9 high_source t3_9 1k
rt2_9 0 t2_9 1k
rt1_9 0 t1_9 1k
rt0_9 high_source t0_9 1k
xtrim9 ta9 tb9 sae9 t3_9 t2_9 t1_9 t0_9 vdd 0 trim
xloada9 0 ta9 0 0 sg13_lv_nmos w=1u l=1u
xloadb9 0 tb9 0 0 sg13_lv_nmos w=1u l=1u

* code 10
rsae10 sae_source sae10 500
rt3_10 high_source t3_10 1k
rt2_10 0 t2_10 1k
rt1_10 high_source t1_10 1k
rt0_10 0 t0_10 1k
xtrim10 ta10 tb10 sae10 t3_10 t2_10 t1_10 t0_10 vdd 0 trim
xloada10 0 ta10 0 0 sg13_lv_nmos w=1u l=1u
xloadb10 0 tb10 0 0 sg13_lv_nmos w=1u l=1u

* code 11
rsae11 sae_source sae11 500
rt3_11 high_source t3_11 1k
rt2_11 0 t2_11 1k
rt1_11 high_source t1_11 1k
rt0_11 high_source t0_11 1k
xtrim11 ta11 tb11 sae11 t3_11 t2_11 t1_11 t0_11 vdd 0 trim
xloada11 0 ta11 0 0 sg13_lv_nmos w=1u l=1u
xloadb11 0 tb11 0 0 sg13_lv_nmos w=1u l=1u

* code 12
rsae12 sae_source sae12 500
rt3_12 high_source t3_12 1k
rt2_12 high_source t2_12 1k
rt1_12 0 t1_12 1k
rt0_12 0 t0_12 1k
xtrim12 ta12 tb12 sae12 t3_12 t2_12 t1_12 t0_12 vdd 0 trim
xloada12 0 ta12 0 0 sg13_lv_nmos w=1u l=1u
xloadb12 0 tb12 0 0 sg13_lv_nmos w=1u l=1u

* code 13
rsae13 sae_source sae13 500
rt3_13 high_source t3_13 1k
rt2_13 high_source t2_13 1k
rt1_13 0 t1_13 1k
rt0_13 high_source t0_13 1k
xtrim13 ta13 tb13 sae13 t3_13 t2_13 t1_13 t0_13 vdd 0 trim
xloada13 0 ta13 0 0 sg13_lv_nmos w=1u l=1u
xloadb13 0 tb13 0 0 sg13_lv_nmos w=1u l=1u

* code 14
rsae14 sae_source sae14 500
rt3_14 high_source t3_14 1k
rt2_14 high_source t2_14 1k
rt1_14 high_source t1_14 1k
rt0_14 0 t0_14 1k
xtrim14 ta14 tb14 sae14 t3_14 t2_14 t1_14 t0_14 vdd 0 trim
xloada14 0 ta14 0 0 sg13_lv_nmos w=1u l=1u
xloadb14 0 tb14 0 0 sg13_lv_nmos w=1u l=1u

* code 15
rsae15 sae_source sae15 500
rt3_15 high_source t3_15 1k
rt2_15 high_source t2_15 1k
rt1_15 high_source t1_15 1k
rt0_15 high_source t0_15 1k
xtrim15 ta15 tb15 sae15 t3_15 t2_15 t1_15 t0_15 vdd 0 trim
xloada15 0 ta15 0 0 sg13_lv_nmos w=1u l=1u
xloadb15 0 tb15 0 0 sg13_lv_nmos w=1u l=1u

.save v(ta0) v(tb0) v(ta1) v(tb1) v(ta2) v(tb2) v(ta3) v(tb3) v(ta4) v(tb4) v(ta5) v(tb5) v(ta6) v(tb6) v(ta7) v(tb7) v(ta8) v(tb8) v(ta9) v(tb9) v(ta10) v(tb10) v(ta11) v(tb11) v(ta12) v(tb12) v(ta13) v(tb13) v(ta14) v(tb14) v(ta15) v(tb15)
.tran 10p 5.2n

.meas tran before0 find par('v(ta0) - v(tb0)') at=1.9n
.meas tran early0 find par('v(ta0) - v(tb0)') at=3.15n
.meas tran after0 find par('v(ta0) - v(tb0)') at=5.15n
.meas tran kick0 param='(after0 - before0) * 1e3'
.meas tran kick_early0 param='(early0 - before0) * 1e3'
.meas tran before1 find par('v(ta1) - v(tb1)') at=1.9n
.meas tran early1 find par('v(ta1) - v(tb1)') at=3.15n
.meas tran after1 find par('v(ta1) - v(tb1)') at=5.15n
.meas tran kick1 param='(after1 - before1) * 1e3'
.meas tran kick_early1 param='(early1 - before1) * 1e3'
.meas tran before2 find par('v(ta2) - v(tb2)') at=1.9n
.meas tran early2 find par('v(ta2) - v(tb2)') at=3.15n
.meas tran after2 find par('v(ta2) - v(tb2)') at=5.15n
.meas tran kick2 param='(after2 - before2) * 1e3'
.meas tran kick_early2 param='(early2 - before2) * 1e3'
.meas tran before3 find par('v(ta3) - v(tb3)') at=1.9n
.meas tran early3 find par('v(ta3) - v(tb3)') at=3.15n
.meas tran after3 find par('v(ta3) - v(tb3)') at=5.15n
.meas tran kick3 param='(after3 - before3) * 1e3'
.meas tran kick_early3 param='(early3 - before3) * 1e3'
.meas tran before4 find par('v(ta4) - v(tb4)') at=1.9n
.meas tran early4 find par('v(ta4) - v(tb4)') at=3.15n
.meas tran after4 find par('v(ta4) - v(tb4)') at=5.15n
.meas tran kick4 param='(after4 - before4) * 1e3'
.meas tran kick_early4 param='(early4 - before4) * 1e3'
.meas tran before5 find par('v(ta5) - v(tb5)') at=1.9n
.meas tran early5 find par('v(ta5) - v(tb5)') at=3.15n
.meas tran after5 find par('v(ta5) - v(tb5)') at=5.15n
.meas tran kick5 param='(after5 - before5) * 1e3'
.meas tran kick_early5 param='(early5 - before5) * 1e3'
.meas tran before6 find par('v(ta6) - v(tb6)') at=1.9n
.meas tran early6 find par('v(ta6) - v(tb6)') at=3.15n
.meas tran after6 find par('v(ta6) - v(tb6)') at=5.15n
.meas tran kick6 param='(after6 - before6) * 1e3'
.meas tran kick_early6 param='(early6 - before6) * 1e3'
.meas tran before7 find par('v(ta7) - v(tb7)') at=1.9n
.meas tran early7 find par('v(ta7) - v(tb7)') at=3.15n
.meas tran after7 find par('v(ta7) - v(tb7)') at=5.15n
.meas tran kick7 param='(after7 - before7) * 1e3'
.meas tran kick_early7 param='(early7 - before7) * 1e3'
.meas tran before8 find par('v(ta8) - v(tb8)') at=1.9n
.meas tran early8 find par('v(ta8) - v(tb8)') at=3.15n
.meas tran after8 find par('v(ta8) - v(tb8)') at=5.15n
.meas tran kick8 param='(after8 - before8) * 1e3'
.meas tran kick_early8 param='(early8 - before8) * 1e3'
.meas tran before9 find par('v(ta9) - v(tb9)') at=1.9n
.meas tran early9 find par('v(ta9) - v(tb9)') at=3.15n
.meas tran after9 find par('v(ta9) - v(tb9)') at=5.15n
.meas tran kick9 param='(after9 - before9) * 1e3'
.meas tran kick_early9 param='(early9 - before9) * 1e3'
.meas tran before10 find par('v(ta10) - v(tb10)') at=1.9n
.meas tran early10 find par('v(ta10) - v(tb10)') at=3.15n
.meas tran after10 find par('v(ta10) - v(tb10)') at=5.15n
.meas tran kick10 param='(after10 - before10) * 1e3'
.meas tran kick_early10 param='(early10 - before10) * 1e3'
.meas tran before11 find par('v(ta11) - v(tb11)') at=1.9n
.meas tran early11 find par('v(ta11) - v(tb11)') at=3.15n
.meas tran after11 find par('v(ta11) - v(tb11)') at=5.15n
.meas tran kick11 param='(after11 - before11) * 1e3'
.meas tran kick_early11 param='(early11 - before11) * 1e3'
.meas tran before12 find par('v(ta12) - v(tb12)') at=1.9n
.meas tran early12 find par('v(ta12) - v(tb12)') at=3.15n
.meas tran after12 find par('v(ta12) - v(tb12)') at=5.15n
.meas tran kick12 param='(after12 - before12) * 1e3'
.meas tran kick_early12 param='(early12 - before12) * 1e3'
.meas tran before13 find par('v(ta13) - v(tb13)') at=1.9n
.meas tran early13 find par('v(ta13) - v(tb13)') at=3.15n
.meas tran after13 find par('v(ta13) - v(tb13)') at=5.15n
.meas tran kick13 param='(after13 - before13) * 1e3'
.meas tran kick_early13 param='(early13 - before13) * 1e3'
.meas tran before14 find par('v(ta14) - v(tb14)') at=1.9n
.meas tran early14 find par('v(ta14) - v(tb14)') at=3.15n
.meas tran after14 find par('v(ta14) - v(tb14)') at=5.15n
.meas tran kick14 param='(after14 - before14) * 1e3'
.meas tran kick_early14 param='(early14 - before14) * 1e3'
.meas tran before15 find par('v(ta15) - v(tb15)') at=1.9n
.meas tran early15 find par('v(ta15) - v(tb15)') at=3.15n
.meas tran after15 find par('v(ta15) - v(tb15)') at=5.15n
.meas tran kick15 param='(after15 - before15) * 1e3'
.meas tran kick_early15 param='(early15 - before15) * 1e3'

.meas tran kick_code0_mv param='kick0'
.meas tran kick_code15_mv param='kick15'
.meas tran kick_lsb_mv param='(kick15 - kick0) / 15'
.meas tran kick_min_step_mv param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(kick1 - kick0, kick2 - kick1), kick3 - kick2), kick4 - kick3), kick5 - kick4), kick6 - kick5), kick7 - kick6), kick8 - kick7), kick9 - kick8), kick10 - kick9), kick11 - kick10), kick12 - kick11), kick13 - kick12), kick14 - kick13), kick15 - kick14)'
.meas tran kick_early_lsb_mv param='(kick_early15 - kick_early0) / 15'
.meas tran kick_early_min_step_mv param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(kick_early1 - kick_early0, kick_early2 - kick_early1), kick_early3 - kick_early2), kick_early4 - kick_early3), kick_early5 - kick_early4), kick_early6 - kick_early5), kick_early7 - kick_early6), kick_early8 - kick_early7), kick_early9 - kick_early8), kick_early10 - kick_early9), kick_early11 - kick_early10), kick_early12 - kick_early11), kick_early13 - kick_early12), kick_early14 - kick_early13), kick_early15 - kick_early14)'
.end
