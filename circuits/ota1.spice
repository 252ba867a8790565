* ota1 chopped folded cascode, first integrator
.subckt ota1 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB

* The output chopper sits after both cascodes, between their drains da/db and the outputs, so
* every device of the OTA is inside the two choppers: a mismatch of a cascode or booster, which
* sets its current source's Vds, is chopped along with that source. State A: INP->ga, INN->gb,
* da->OUTN, db->OUTP; state B crosses both pairs, so OUTP-OUTN = +A (INP-INN) in either state.
* During the break da and db float between their two cascodes, which carry equal currents once
* the OTA has settled after P2.

* Power-down (EN low): IB, VBC, fa/fb and bna/bnb pulled to VSS, vbp and vcp to VDDA.
* The outputs and inputs stay at VCM through sc1's reset TGs. VDDA-to-VSS paths and their cut
* (ff, 1.26 V, 85 C), 40 nA in all:
*   vbp and vcp diode branches: xm_vbp_mir, xm_vcp_mir (NMOS, gate IB = VSS)  17 and 8 nA
*   sources, replica source, booster loads (PMOS, gate vbp = VDDA)           11 nA
*   local inverters: one minimum device off each                               4 nA

* local EN buffer at VDDA level
xm_en_inv_n enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_inv_p enb EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_en_buf_n en_a enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_en_buf_p en_a enb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* IB diode and every NMOS copy of it in 1u/2u fingers
* one finger width keeps the replica tail (a single finger) at exactly 1/14 of the tail
xm_ib_dio IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* PMOS source bias: 1 IB into two PMOS units 4u/2u
* no cascode here: one biased from a second diode never started, because it waited for vbp
xm_vbp_mir vbp IB VSS VSS sg13_lv_nmos w=2u l=2u ng=2
xm_vbp_dio vbp vbp VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2

* PMOS cascode bias: 0.5 IB into a narrow diode of the cascodes' length
* It runs at about 50 times the cascodes' current density, so its extra Vsg over theirs is a few
* kT/q and follows the sources' vdsat. This keeps the sources 60-70 mV over vdsat from ss 0 C to
* ff 85 C and leaves the rest of the top headroom to the cascodes. The former 0.75u/8u diode held
* the folding nodes 0.69 V below vcp at every corner and starved the cascodes at ff 85 C.
xm_vcp_mir vcp IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_vcp_dio vcp vcp VDDA VDDA sg13_lv_pmos w=0.22u l=1u ng=1

* bias line decoupling, about 0.1 pF each
xc_vbp VDDA vbp cap_cmim w=8.2u l=8.2u
xc_vcp VDDA vcp cap_cmim w=8.2u l=8.2u

* input chopper
* the PMOS carries it: at VCM the NMOS is off at ss 0 C
* Small, because each toggle pumps a little charge onto the virtual grounds and its mismatch
* is an offset that chopping keeps; 2u still puts the gate pole well above the crossover.
xm_chi_a_pa_n INP CHA ga VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_a_pa_p INP CHAB ga VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_chi_a_nb_n INN CHA gb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_a_nb_p INN CHAB gb VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_chi_b_pb_n INP CHB gb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_b_pb_p INP CHBB gb VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xm_chi_b_na_n INN CHB ga VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_chi_b_na_p INN CHBB ga VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* input pair, 3.5 IB each
* weak inversion, gm about 105 uS at tt; common centroid with dummies
xm_in_a pa ga tail VSS sg13_lv_nmos w=40u l=1u ng=8
xm_in_b pb gb tail VSS sg13_lv_nmos w=40u l=1u ng=8

* input cascodes, gate vbp
* They hold the pair's drains still while the folding nodes follow the output; without them the
* pair's gate charge, which the input chopper swaps, followed x1 and gave 50 uV of offset.
* int1_loop checks that they and the pair stay saturated at every corner.
xm_ic_a fa vbp pa VSS sg13_lv_nmos w=20u l=0.5u ng=4
xm_ic_b fb vbp pb VSS sg13_lv_nmos w=20u l=0.5u ng=4

* tail 7 IB: at least 5 uA at ss 0 C, where IB is 0.75 uA
xm_tail tail IB VSS VSS sg13_lv_nmos w=14u l=2u ng=14

* PMOS sources 16 units each, 8 times the vbp diode
* vbp's mirror runs about 20% above IB, so each source carries 1.29 to 1.34 times the tail
xm_src_a fa vbp VDDA VDDA sg13_lv_pmos w=64u l=2u ng=16
xm_src_b fb vbp VDDA VDDA sg13_lv_pmos w=64u l=2u ng=16

* PMOS cascodes, about 6 uA each at tt
* wide for a low vdsat: at 0.85 V output and VDDA 1.14 V, source and cascode share 0.29 V
xm_pc_a da vcp fa VDDA sg13_lv_pmos w=96u l=1u ng=16
xm_pc_b db vcp fb VDDA sg13_lv_pmos w=96u l=1u ng=16

* NMOS cascodes, wide for a low vdsat at 0.35 V output
xm_nc_a da bna na VSS sg13_lv_nmos w=32u l=0.5u ng=8
xm_nc_b db bnb nb VSS sg13_lv_nmos w=32u l=0.5u ng=8

* regulated-cascode boosters, 1 IB each
* sg13_lv NMOS alone gives gm/gds of only 20-30; 1 IB for a fast boost loop.
* The booster's Vgs sets the sinks' Vds, 0.21 V at ff 85 C to 0.31 V at ss 0 C. Its width is
* a compromise: narrower starves the NMOS cascode at 0.35 V output at ss 0 C, wider puts the
* sinks within 50 mV of vdsat at ff 85 C.
xm_bst_a bna na VSS VSS sg13_lv_nmos w=3u l=2u ng=2
xm_bst_b bnb nb VSS VSS sg13_lv_nmos w=3u l=2u ng=2
xm_bst_ld_a bna vbp VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
xm_bst_ld_b bnb vbp VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2

* output chopper, one TG a path, about 1.5 kOhm over 0.35-0.85 V at ss 0 C
* in series with a current output it only adds a pole with da/db's own capacitance, far
* above the crossover
xm_cho_a_an_n da CHA OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm_cho_a_an_p da CHAB OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xm_cho_a_bp_n db CHA OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm_cho_a_bp_p db CHAB OUTP VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xm_cho_b_ap_n da CHB OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm_cho_b_ap_p da CHBB OUTP VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xm_cho_b_bn_n db CHB OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm_cho_b_bn_p db CHBB OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1

* NMOS sinks, about 6 uA each at balance, gate CMC
* wide for a vdsat below the boosters' Vgs at ff 85 C
xm_snk_a na CMC VSS VSS sg13_lv_nmos w=28u l=2u ng=14
xm_snk_b nb CMC VSS VSS sg13_lv_nmos w=28u l=2u ng=14

* VBC replica: one core half at 1/7, each device at the core's current density and finger width
* The sink is a plain diode. Its Vds (its own Vgs) lands within a few mV of the core sinks'
* Vds, which the boosters' Vgs sets; a cascode in this branch ran in triode at ss 0 C.
xm_rep_tail rep_t IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xm_rep_in_a rep_f ga rep_t VSS sg13_lv_nmos w=2.857u l=1u ng=1
xm_rep_in_b rep_f gb rep_t VSS sg13_lv_nmos w=2.857u l=1u ng=1
xm_rep_src rep_f vbp VDDA VDDA sg13_lv_pmos w=9.143u l=2u ng=2
xm_rep_pc VBC vcp rep_f VDDA sg13_lv_pmos w=13.714u l=1u ng=2
xm_rep_snk VBC VBC VSS VSS sg13_lv_nmos w=4u l=2u ng=2
* VBC decoupling against the CMFB refresh kicks
xc_vbc VBC VSS cap_cmim w=11.5u l=11.5u

* compensation, 0.15 pF across the outputs as two halves of opposite orientation
* sc1's top-plate switch (about 75 kOhm at ss 0 C) lifts the loop gain above a few MHz. With
* the drawn outputs' own wiring load this holds the crossover at 5 to 7 MHz; 0.3 pF left too
* slow a settling at ss 0 C.
xc_comp_p OUTP OUTN cap_cmim w=7u l=7u
xc_comp_n OUTN OUTP cap_cmim w=7u l=7u

* power-down parking
xm_pd_ib IB enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbc VBC enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_vbp vbp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_vcp vcp en_a VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xm_pd_fa fa enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_fb fb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_bna bna enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_pd_bnb bnb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ota1
