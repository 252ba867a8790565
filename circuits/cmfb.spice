* cmfb: switched-capacitor common-mode feedback of the integrator OTAs

.subckt cmfb VDDA VSS OUTP OUTN CMC VCM VBC P1 P1B P2 P2B RST RSTB
* --- main caps Cc: output to CMC (100 fF each, 8.165 um square cap_cmim, 1.5 fF/um^2);
*     2 x 100 fF against about 50 fF of OTA CMC gate load keeps the CM loop gain near 0.8
xc_cc_p OUTP CMC cap_cmim w=8.165u l=8.165u
xc_cc_n OUTN CMC cap_cmim w=8.165u l=8.165u
* --- refresh caps Cr (50 fF each, 5.774 um square): plate crp_o / crn_o on the output
*     side, crp_c / crn_c on the CMC side; Cr/Cc = 1/2 for a quick but gentle CM refresh
xc_cr_p crp_o crp_c cap_cmim w=5.774u l=5.774u
xc_cr_n crn_o crn_c cap_cmim w=5.774u l=5.774u
* --- P1: Cr across (output, CMC). TGs near minimum (0.3/0.13 N, 0.6/0.13 P): they move
*     only the small CM correction charge, so injection and load stay small
xm_p1_op_n OUTP P1 crp_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1_op_p OUTP P1B crp_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p1_cp_n CMC P1 crp_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1_cp_p CMC P1B crp_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p1_on_n OUTN P1 crn_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1_on_p OUTN P1B crn_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p1_cn_n CMC P1 crn_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p1_cn_p CMC P1B crn_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
* --- P2: Cr across (VCM, VBC), the refresh
xm_p2_op_n VCM P2 crp_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2_op_p VCM P2B crp_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p2_cp_n VBC P2 crp_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2_cp_p VBC P2B crp_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p2_on_n VCM P2 crn_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2_on_p VCM P2B crn_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_p2_cn_n VBC P2 crn_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_p2_cn_p VBC P2B crn_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
* --- RST: preset. CMC to VBC; Cr plates held at (VCM, VBC) so nothing floats with all
*     phases open. In P1 during reset the RST and P1 TGs tie the outputs weakly (two
*     minimum TGs) to VCM, where the integrator reset holds them anyway.
xm_rst_cmc_n CMC RST VBC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_rst_cmc_p CMC RSTB VBC VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_rst_op_n VCM RST crp_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_rst_op_p VCM RSTB crp_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_rst_cp_n VBC RST crp_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_rst_cp_p VBC RSTB crp_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_rst_on_n VCM RST crn_o VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_rst_on_p VCM RSTB crn_o VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_rst_cn_n VBC RST crn_c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_rst_cn_p VBC RSTB crn_c VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends cmfb
