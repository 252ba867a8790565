* bias: constant-gm current reference with start-up, power-down and bias-good flag

.subckt bias VDDA VSS EN IB1 IB2 BOK

* ---- EN level shift to VDDA (local inverters) ----
* long-L PMOS: EN is at VDDD, which may be 0.12 V below VDDA; keeps crowbar of a high EN low
xm_eni_p en_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=1u
xm_eni_n en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_ena_p en_a en_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xm_ena_n en_a en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- core ----
* PMOS unit 2u/2u: Vsg 0.48 V at 1 uA tt (0.54 V ss 0 C), long L for mirror accuracy (Vds differ)
xm_p1 ng pg VDDA VDDA sg13_lv_pmos w=2u l=2u
xm_p2 pg pg VDDA VDDA sg13_lv_pmos w=2u l=2u
* PMOS cut of the M2 branch in power-down (gate en_b); wide and short: drop of a few mV when on
xm_cut2 n2d en_b pg VDDA sg13_lv_pmos w=2u l=0.13u
* NMOS unit 4u/2u: weak inversion at 1 uA (Vgs 0.24 V tt), long L for matching
xm_n1 ng ng VSS VSS sg13_lv_nmos w=4u l=2u
* K = 4: four units in parallel
xm_n2_u1 n2d ng nr VSS sg13_lv_nmos w=4u l=2u
xm_n2_u2 n2d ng nr VSS sg13_lv_nmos w=4u l=2u
xm_n2_u3 n2d ng nr VSS sg13_lv_nmos w=4u l=2u
xm_n2_u4 n2d ng nr VSS sg13_lv_nmos w=4u l=2u
* R = 4 Ru in series; Ru = rppd 0.5u x 30u (about 15.6 kOhm)
xr_s1 nr nr1 VSS rppd w=0.5e-6 l=30e-6
xr_s2 nr1 nr2 VSS rppd w=0.5e-6 l=30e-6
xr_s3 nr2 nr3 VSS rppd w=0.5e-6 l=30e-6
xr_s4 nr3 VSS VSS rppd w=0.5e-6 l=30e-6

* ---- outputs: 1:1 copies of the PMOS unit, sourced into the OTAs' IB diodes ----
xm_ib1 IB1 pg VDDA VDDA sg13_lv_pmos w=2u l=2u
xm_ib2 IB2 pg VDDA VDDA sg13_lv_pmos w=2u l=2u

* ---- bias-good comparator ----
* half-unit PMOS copy: I/2
xm_bok_p cmp pg VDDA VDDA sg13_lv_pmos w=1u l=2u
* half-scale replica of the M2 branch: 2 NMOS units, 10 Ru
xm_rep_u1 cmp ng nrr VSS sg13_lv_nmos w=4u l=2u
xm_rep_u2 cmp ng nrr VSS sg13_lv_nmos w=4u l=2u
xr_r1 nrr nrr1 VSS rppd w=0.5e-6 l=30e-6
xr_r2 nrr1 nrr2 VSS rppd w=0.5e-6 l=30e-6
xr_r3 nrr2 nrr3 VSS rppd w=0.5e-6 l=30e-6
xr_r4 nrr3 nrr4 VSS rppd w=0.5e-6 l=30e-6
xr_r5 nrr4 nrr5 VSS rppd w=0.5e-6 l=30e-6
xr_r6 nrr5 nrr6 VSS rppd w=0.5e-6 l=30e-6
xr_r7 nrr6 nrr7 VSS rppd w=0.5e-6 l=30e-6
xr_r8 nrr7 nrr8 VSS rppd w=0.5e-6 l=30e-6
xr_r9 nrr8 nrr9 VSS rppd w=0.5e-6 l=30e-6
xr_r10 nrr9 VSS VSS rppd w=0.5e-6 l=30e-6
* BOK buffer: two inverters; first one long L (its input moves slowly through the threshold)
xm_bk1_p bok_b cmp VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xm_bk1_n bok_b cmp VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xm_bk2_p BOK bok_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_bk2_n BOK bok_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- start-up ----
* st = NOR(cmp, en_b): high only while enabled and the current is below about 80%
xm_st_pa st_m cmp VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
xm_st_pb st en_b st_m VDDA sg13_lv_pmos w=0.3u l=0.5u
xm_st_na st cmp VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xm_st_nb st en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* start-up sink on pg: weak (a few uA at most), so the kick does not overshoot far
xm_st pg st VSS VSS sg13_lv_nmos w=0.3u l=2u

* ---- power-down parking ----
xm_pd_pg pg en_a VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xm_pd_ng ng en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_pd_n2d n2d en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_pd_cmp cmp en_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- decoupling: bias lines to the rail they are referred to ----
* cap_cmim 10u x 10u = 150 fF each
xc_pg VDDA pg cap_cmim w=10e-6 l=10e-6
xc_ng ng VSS cap_cmim w=10e-6 l=10e-6
.ends bias
