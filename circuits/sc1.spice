* sc1 first-integrator capacitor network, bottom-plate sampling with DAC
.subckt sc1 VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB

* Cs1p samples INP and dumps into VGN, whose Ci1 goes to OUTP: OUTP gains c1 (INP - dac_p).
* Cs1n mirrors it. The top plate (PLUS) faces the virtual ground, the bottom plate the drivers.

* Cs1 = 8 units of 62.5 fF a side (6.4u square), one instance each for independent mismatch
xc_s1p_u1 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u2 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u3 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u4 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u5 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u6 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u7 tp bp cap_cmim w=6.4u l=6.4u
xc_s1p_u8 tp bp cap_cmim w=6.4u l=6.4u
xc_s1n_u1 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u2 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u3 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u4 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u5 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u6 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u7 tn bn cap_cmim w=6.4u l=6.4u
xc_s1n_u8 tn bn cap_cmim w=6.4u l=6.4u

* Ci1 = 32 units a side (2 pF): c1 = 1/4 as a ratio of equal units
xc_i1p_u1 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u2 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u3 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u4 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u5 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u6 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u7 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u8 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u9 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u10 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u11 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u12 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u13 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u14 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u15 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u16 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u17 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u18 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u19 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u20 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u21 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u22 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u23 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u24 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u25 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u26 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u27 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u28 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u29 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u30 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u31 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1p_u32 VGN OUTP cap_cmim w=6.4u l=6.4u
xc_i1n_u1 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u2 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u3 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u4 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u5 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u6 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u7 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u8 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u9 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u10 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u11 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u12 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u13 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u14 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u15 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u16 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u17 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u18 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u19 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u20 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u21 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u22 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u23 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u24 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u25 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u26 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u27 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u28 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u29 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u30 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u31 VGP OUTN cap_cmim w=6.4u l=6.4u
xc_i1n_u32 VGP OUTN cap_cmim w=6.4u l=6.4u

* input sampling, bottom plates (P1, opens after P1E)
* wider than the top-plate switches: these carry the input's whole 0.1-1.1 V range
xm_in_p_n INP P1 bp VSS sg13_lv_nmos w=1u l=0.13u
xm_in_p_p INP P1B bp VDDA sg13_lv_pmos w=2u l=0.13u
xm_in_n_n INN P1 bn VSS sg13_lv_nmos w=1u l=0.13u
xm_in_n_p INN P1B bn VDDA sg13_lv_pmos w=2u l=0.13u

* top plates to VCM (P1E, opens first)
* near minimum for little injection: about 19 kOhm at tt, 75 kOhm at ss_cold where only the PMOS
* conducts at VCM (int1_settle still settles to 0.0013 % there)
xm_tv_p_n VCM P1E tp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tv_p_p VCM P1EB tp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tv_n_n VCM P1E tn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tv_n_p VCM P1EB tn VDDA sg13_lv_pmos w=0.6u l=0.13u

* top plates to the virtual ground (P2E)
* same size as the P1E pair, so their injections match
xm_tg_p_n VGN P2E tp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tg_p_p VGN P2EB tp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tg_n_n VGP P2E tn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tg_n_p VGP P2EB tn VDDA sg13_lv_pmos w=0.6u l=0.13u

* DAC: D = 1 puts VREFP on the p side and VREFN on the n side
* NMOS carries VREFN, PMOS VREFP; both kept for a TG, the weak device at minimum width
xm_dpp_n VREFP DP bp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_dpp_p VREFP DPB bp VDDA sg13_lv_pmos w=2u l=0.13u
xm_dpn_n VREFN DP bn VSS sg13_lv_nmos w=1u l=0.13u
xm_dpn_p VREFN DPB bn VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_dnp_n VREFN DN bp VSS sg13_lv_nmos w=1u l=0.13u
xm_dnp_p VREFN DNB bp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_dnn_n VREFP DN bn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_dnn_p VREFP DNB bn VDDA sg13_lv_pmos w=2u l=0.13u

* reset: both plates of every capacitor at VCM. The outputs are held at VCM, so the CMFB's
* Cc charges to its working value and the CM loop starts settled; the TG sinks the OTA's
* CM imbalance while the phases are stopped.
xm_rop_n VCM RST OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xm_rop_p VCM RSTB OUTP VDDA sg13_lv_pmos w=1u l=0.13u
xm_ron_n VCM RST OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
xm_ron_p VCM RSTB OUTN VDDA sg13_lv_pmos w=1u l=0.13u
xm_rgp_n VCM RST VGP VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rgp_p VCM RSTB VGP VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_rgn_n VCM RST VGN VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rgn_p VCM RSTB VGN VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_rtp_n VCM RST tp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rtp_p VCM RSTB tp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_rtn_n VCM RST tn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rtn_p VCM RSTB tn VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_rbp_n VCM RST bp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rbp_p VCM RSTB bp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_rbn_n VCM RST bn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rbn_p VCM RSTB bn VDDA sg13_lv_pmos w=0.6u l=0.13u
.ends sc1
