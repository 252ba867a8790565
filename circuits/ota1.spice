* ota1 chopped folded cascode, first integrator
.subckt ota1 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB

* Chopper state A: INP->ga, INN->gb, oxb->OUTP, oxa->OUTN. State B swaps both pairs, so
* OUTP-OUTN = +A (INP-INN) in either state. The output chopper sits after the cascodes, so the
* sources and sinks are chopped too; its TGs add about 2 kOhm in front of the load.

* Power-down (EN low): IB, vcn, VBC, fa/fb and bna/bnb pulled to VSS, vbp and vcp to VDDA.
* The outputs and inputs stay at VCM through sc1's reset TGs. VDDA-to-VSS paths and their cut
* (ff, 1.26 V, 85 C):
*   vbp and vcp diode branches: xm_vbp_mir, xm_vcp_mir (NMOS, gate IB = VSS)  about 6 nA each
*   vcn branch: xm_vcn_mir (PMOS, gate vbp = VDDA)                             about 0.2 nA
*   sources, replica source, booster loads (PMOS, gate vbp = VDDA)             about 3 nA
*   local inverters: one minimum device off each                                < 1 nA

* local EN buffer at VDDA level
xm_en_inv_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_inv_p enb EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_en_buf_n en_a enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_buf_p en_a enb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* IB diode, the NMOS unit 2u/2u
* long L for the mirror ratios that set tail and sources
xm_ib_dio IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* PMOS source bias: 1 IB into the PMOS unit 4u/2u
* no cascode here: one biased from vcn never started, because vcn waits for vbp
xm_vbp_mir vbp IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xm_vbp_dio vbp vbp VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1

* PMOS cascode bias: 1 IB into a weak diode, folding nodes about 0.25 V below VDDA
xm_vcp_mir vcp IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xm_vcp_dio vcp vcp VDDA VDDA sg13_lv_pmos w=0.75u l=4u ng=1

* NMOS cascode bias: 0.5 IB into a weak diode
xm_vcn_mir vcn vbp VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
xm_vcn_dio vcn vcn VSS VSS sg13_lv_nmos w=0.3u l=12u ng=1

* bias line decoupling, about 0.1 pF each
xc_vbp VDDA vbp cap_cmim w=8.2u l=8.2u
xc_vcp VDDA vcp cap_cmim w=8.2u l=8.2u
xc_vcn vcn VSS cap_cmim w=8.2u l=8.2u

* input chopper, about 6 kOhm a TG
* small for low injection, 9 nV/rtHz each
xm_chi_a_pa_n INP CHA ga VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_a_pa_p INP CHAB ga VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm_chi_a_nb_n INN CHA gb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_a_nb_p INN CHAB gb VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm_chi_b_pb_n INP CHB gb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_b_pb_p INP CHBB gb VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm_chi_b_na_n INN CHB ga VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_b_na_p INN CHBB ga VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* input pair, 3.5 IB each
* weak inversion, gm about 100 uS at tt; common centroid with dummies
xm_in_a fa ga tail VSS sg13_lv_nmos w=40u l=1u ng=8
xm_in_b fb gb tail VSS sg13_lv_nmos w=40u l=1u ng=8

* tail 7 IB: at least 5 uA at ss 0 C, where IB is 0.75 uA
xm_tail tail IB VSS VSS sg13_lv_nmos w=14u l=2u ng=7

* PMOS sources 9 IB each: 1.29 x the tail, so a full slew keeps the cascode on
xm_src_a fa vbp VDDA VDDA sg13_lv_pmos w=36u l=2u ng=9
xm_src_b fb vbp VDDA VDDA sg13_lv_pmos w=36u l=2u ng=9

* PMOS cascodes, 5.5 IB each, weak inversion for the upper swing
xm_pc_a oxa vcp fa VDDA sg13_lv_pmos w=24u l=1u ng=4
xm_pc_b oxb vcp fb VDDA sg13_lv_pmos w=24u l=1u ng=4

* NMOS cascodes, 5.5 IB each
xm_nc_a oxa bna na VSS sg13_lv_nmos w=16u l=0.5u ng=4
xm_nc_b oxb bnb nb VSS sg13_lv_nmos w=16u l=0.5u ng=4

* regulated-cascode boosters, 0.5 IB each
* sg13_lv NMOS alone gives gm/gds of only 20-30; the booster's Vgs sets the sinks' Vds,
* so it is long and narrow to keep the sinks 50 mV over vdsat at ff 85 C
xm_bst_a bna na VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_bst_b bnb nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_bst_ld_a bna vbp VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1
xm_bst_ld_b bnb vbp VDDA VDDA sg13_lv_pmos w=2u l=2u ng=1

* NMOS sinks, 5.5 IB each at balance, gate CMC
xm_snk_a na CMC VSS VSS sg13_lv_nmos w=11u l=2u ng=5
xm_snk_b nb CMC VSS VSS sg13_lv_nmos w=11u l=2u ng=5

* VBC replica: one core half at 1/7 width, every device at the core's current density and
* drain voltages. The sink is diode-connected through its cascode, so CMC = VBC balances
* the core sinks against sources minus half the tail.
xm_rep_tail rep_t IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_rep_in_a rep_f ga rep_t VSS sg13_lv_nmos w=2.857u l=1u ng=1
xm_rep_in_b rep_f gb rep_t VSS sg13_lv_nmos w=2.857u l=1u ng=1
xm_rep_src rep_f vbp VDDA VDDA sg13_lv_pmos w=5.143u l=2u ng=1
xm_rep_pc VBC vcp rep_f VDDA sg13_lv_pmos w=3.429u l=1u ng=1
* cascode halves on both boosters, so the replica's sink sees the core sinks' Vds
xm_rep_nc_a VBC bna rep_n VSS sg13_lv_nmos w=1.143u l=0.5u ng=1
xm_rep_nc_b VBC bnb rep_n VSS sg13_lv_nmos w=1.143u l=0.5u ng=1
xm_rep_snk rep_n VBC VSS VSS sg13_lv_nmos w=1.571u l=2u ng=1
* VBC decoupling against the CMFB refresh kicks
xc_vbc VBC VSS cap_cmim w=11.5u l=11.5u

* output chopper, about 2 kOhm a TG over 0.35-0.85 V
xm_cho_a_bp_n oxb CHA OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_cho_a_bp_p oxb CHAB OUTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_cho_a_an_n oxa CHA OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_cho_a_an_p oxa CHAB OUTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_cho_b_ap_n oxa CHB OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_cho_b_ap_p oxa CHBB OUTP VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_cho_b_bn_n oxb CHB OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_cho_b_bn_p oxb CHBB OUTN VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* power-down parking
xm_pd_ib IB enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vcn vcn enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbc VBC enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbp vbp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_vcp vcp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_fa fa enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_fb fb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_bna bna enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_bnb bnb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xcp_enb enb VSS cparasitic c=2f
xcp_en_a en_a VSS cparasitic c=2f
xcp_vbp vbp VSS cparasitic c=4f
xcp_vcp vcp VSS cparasitic c=4f
xcp_vcn vcn VSS cparasitic c=3f
xcp_ga ga VSS cparasitic c=2.5f
xcp_gb gb VSS cparasitic c=2.5f
xcp_tail tail VSS cparasitic c=2f
xcp_fa fa VSS cparasitic c=3f
xcp_fb fb VSS cparasitic c=3f
xcp_oxa oxa VSS cparasitic c=4f
xcp_oxb oxb VSS cparasitic c=4f
xcp_na na VSS cparasitic c=1.5f
xcp_nb nb VSS cparasitic c=1.5f
xcp_bna bna VSS cparasitic c=2.5f
xcp_bnb bnb VSS cparasitic c=2.5f
xcp_rep_f rep_f VSS cparasitic c=1f
xcp_vbc VBC VSS cparasitic c=2f
.ends ota1
