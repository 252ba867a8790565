* sc2 second-integrator capacitor network
.subckt sc2 VDDA VSS INP INN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB

* Cs2 samples x1 in P1 (int1 holds then) and dumps into the virtual ground in P2; the bottom
* plates are shorted together in P2, which moves the same differential charge as two VCM
* switches with half the devices and ignores x1's common mode.

* Cs2 = 2 units of 50 fF a side (5.7u square), Ci2 = 4 units: c2 = 1/2
xc_s2p_u1 tp bp cap_cmim w=5.7u l=5.7u
xc_s2p_u2 tp bp cap_cmim w=5.7u l=5.7u
xc_s2n_u1 tn bn cap_cmim w=5.7u l=5.7u
xc_s2n_u2 tn bn cap_cmim w=5.7u l=5.7u
xc_i2p_u1 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2p_u2 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2p_u3 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2p_u4 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2n_u1 VGP OUTN cap_cmim w=5.7u l=5.7u
xc_i2n_u2 VGP OUTN cap_cmim w=5.7u l=5.7u
xc_i2n_u3 VGP OUTN cap_cmim w=5.7u l=5.7u
xc_i2n_u4 VGP OUTN cap_cmim w=5.7u l=5.7u

* sampling of x1 on the bottom plates (P1), top plates to VCM (P1E)
* minimum TGs: 0.1 pF settles within a few tens of ns even at ss_cold
xm_in_p_n INP P1 bp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_in_p_p INP P1B bp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_in_n_n INN P1 bn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_in_n_p INN P1B bn VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tv_p_n VCM P1E tp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tv_p_p VCM P1EB tp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tv_n_n VCM P1E tn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tv_n_p VCM P1EB tn VDDA sg13_lv_pmos w=0.6u l=0.13u

* transfer (P2): bottom plates shorted, top plates to the virtual ground (P2E)
xm_bb_n bp P2 bn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_bb_p bp P2B bn VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tg_p_n VGN P2E tp VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tg_p_p VGN P2EB tp VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_tg_n_n VGP P2E tn VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tg_n_p VGP P2EB tn VDDA sg13_lv_pmos w=0.6u l=0.13u

* reset: both plates of every capacitor at VCM. The outputs are held at VCM, so the CMFB's
* Cc charges to its working value and the CM loop starts settled; the TG sinks the OTA's
* CM imbalance while the phases are stopped.
xm_rop_n VCM RST OUTP VSS sg13_lv_nmos w=0.3u l=0.13u
xm_rop_p VCM RSTB OUTP VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_ron_n VCM RST OUTN VSS sg13_lv_nmos w=0.3u l=0.13u
xm_ron_p VCM RSTB OUTN VDDA sg13_lv_pmos w=0.6u l=0.13u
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

* wire loads
xcp_bp bp VSS cparasitic c=3f
xcp_bn bn VSS cparasitic c=3f
xcp_tp tp VSS cparasitic c=2f
xcp_tn tn VSS cparasitic c=2f
xcp_vgp VGP VSS cparasitic c=3f
xcp_vgn VGN VSS cparasitic c=3f
.ends sc2
