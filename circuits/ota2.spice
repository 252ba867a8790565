* ota2 folded-cascode OTA of the second integrator
.subckt ota2 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC

* NMOS pair folded into PMOS sources, PMOS and NMOS cascodes, NMOS sinks on CMC. Every device
* runs in weak or moderate inversion (vdsat 0.10-0.15 V), which is what lets 0.35-0.85 V per
* output fit. OUTP - OUTN = +A (INP - INN).

* Power-down (EN low): IB, vcn and VBC are pulled to VSS, vbp and vcp to VDDA. CMC follows VBC
* through the CMFB reset TG, and sc2 holds the inputs and outputs at VCM, so the cell must not
* pull them. VDDA-to-VSS paths and their cut (ff, 85 C, 1.26 V):
*   vbp and vcp branches: xm_cut_vbp, xm_cut_vcp (PMOS, gate en_b = VDDA)    about 4 nA each
*   vcn branch: xm_vcn_src (PMOS, gate vbp = VDDA)                            < 1 nA
*   core sources xm_src_p/n (PMOS, gate vbp = VDDA)                           about 7 nA each
*   replica source xm_rep_src (PMOS, gate vbp = VDDA)                         about 4 nA
*   local inverters: one minimum device off each                               < 2 nA
* The input devices stay on (gates at VCM), so the folding and tail nodes settle where the
* off PMOS and NMOS leakages meet; no gate is left on those nodes.

* local EN buffer at VDDA level
xm_en_inv_n en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_inv_p en_b EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_en_buf_n en_a en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_buf_p en_a en_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* IB diode, NMOS unit 1u/2u per 0.5 uA
xm_ib_dio IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* tail 2 uA
xm_tail vtail IB VSS VSS sg13_lv_nmos w=4u l=2u ng=4

* PMOS source bias: 0.5 uA into a third of a source
* lv NMOS leak 12 nA/um with VDDA across them, so a PMOS cuts the mirror in power-down
xm_vbp_mir vbp_m IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_cut_vbp vbp en_b vbp_m VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm_vbp_dio vbp vbp VDDA VDDA sg13_lv_pmos w=8u l=2u ng=4

* PMOS cascode bias: 0.25 uA into a narrow diode of the cascodes' length
* At about 40 times the cascodes' current density its extra Vsg follows the sources' vdsat, so
* the sources sit 60-70 mV over vdsat from ss 0 C to ff 85 C and the cascodes get the rest.
xm_vcp_mir vcp_m IB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xm_cut_vcp vcp en_b vcp_m VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xm_vcp_dio vcp vcp VDDA VDDA sg13_lv_pmos w=0.24u l=1u ng=1

* NMOS cascode bias: 0.25 uA into a narrow diode
* with the wide cascodes this puts the sinks 58-73 mV over vdsat from tt to ff 85 C
xm_vcn_src vcn vbp VDDA VDDA sg13_lv_pmos w=2u l=4u ng=1
xm_vcn_dio vcn vcn VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* bias line decoupling, 50 fF each
xc_vbp vbp VDDA cap_cmim w=5.72u l=5.72u
xc_vcp vcp VDDA cap_cmim w=5.72u l=5.72u
xc_vcn vcn VSS cap_cmim w=5.72u l=5.72u

* input pair, 1 uA each
* small gates (about 15 fF) against Ci2 + Cs2 = 0.3 pF at the virtual ground
xm_in_p fold_n INP vtail VSS sg13_lv_nmos w=4u l=1u ng=2
xm_in_n fold_p INN vtail VSS sg13_lv_nmos w=4u l=1u ng=2

* PMOS sources, 6 x the vbp diode (about 1.8 uA at tt)
* at least 1.5 x the half tail, so a virtual-ground step never starves a cascode; wide for a
* low vdsat at the top of the swing
xm_src_p fold_p vbp VDDA VDDA sg13_lv_pmos w=24u l=2u ng=12
xm_src_n fold_n vbp VDDA VDDA sg13_lv_pmos w=24u l=2u ng=12

* PMOS cascodes, wide for a low vdsat at 0.85 V output
* at VDDA 1.14 V the source and cascode share 0.29 V there
xm_cp_p OUTP vcp fold_p VDDA sg13_lv_pmos w=32u l=1u ng=16
xm_cp_n OUTN vcp fold_n VDDA sg13_lv_pmos w=32u l=1u ng=16

* NMOS cascodes
* wide, so their low Vgs leaves the sinks room under a vcn that still fits 0.35 V output
xm_cn_p OUTP vcn snk_p VSS sg13_lv_nmos w=32u l=1u ng=16
xm_cn_n OUTN vcn snk_n VSS sg13_lv_nmos w=32u l=1u ng=16

* NMOS sinks, gate CMC
xm_snk_p snk_p CMC VSS VSS sg13_lv_nmos w=4u l=2u ng=4
xm_snk_n snk_n CMC VSS VSS sg13_lv_nmos w=4u l=2u ng=4

* VBC replica: one core half at half width, same fingers and densities
* The replica input devices sit on INP and INN, so the half tail sees the core tail's Vds. The
* sink is diode-connected through its cascode, so CMC = VBC balances the core sinks against
* the sources minus half the tail, mirror errors included.
xm_rep_tail rep_t IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_rep_in_p rep_f INP rep_t VSS sg13_lv_nmos w=1u l=1u ng=1
xm_rep_in_n rep_f INN rep_t VSS sg13_lv_nmos w=1u l=1u ng=1
xm_rep_src rep_f vbp VDDA VDDA sg13_lv_pmos w=12u l=2u ng=6
xm_rep_cp VBC vcp rep_f VDDA sg13_lv_pmos w=16u l=1u ng=8
xm_rep_cn VBC vcn rep_s VSS sg13_lv_nmos w=16u l=1u ng=8
xm_rep_snk rep_s VBC VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* VBC decoupling, 100 fF against the CMFB refresh kicks
xc_vbc VBC VSS cap_cmim w=8.11u l=8.11u

* power-down parking
xm_pd_ib IB en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbp vbp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_vcp vcp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_vcn vcn en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbc VBC en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xcp_en_b en_b VSS cparasitic c=2f
xcp_en_a en_a VSS cparasitic c=2f
xcp_vbp_m vbp_m VSS cparasitic c=1f
xcp_vcp_m vcp_m VSS cparasitic c=1f
xcp_vbp vbp VSS cparasitic c=5f
xcp_vcp vcp VSS cparasitic c=4f
xcp_vcn vcn VSS cparasitic c=5f
xcp_vtail vtail VSS cparasitic c=2f
xcp_fold_p fold_p VSS cparasitic c=4f
xcp_fold_n fold_n VSS cparasitic c=4f
xcp_snk_p snk_p VSS cparasitic c=2f
xcp_snk_n snk_n VSS cparasitic c=2f
xcp_rep_t rep_t VSS cparasitic c=1f
xcp_rep_f rep_f VSS cparasitic c=2f
xcp_rep_s rep_s VSS cparasitic c=1f
.ends ota2
