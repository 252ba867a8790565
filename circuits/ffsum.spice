* ffsum passive feedforward adder, u + 8 x1 + 8 x2 onto the comparator inputs
.subckt ffsum VDDA VSS UP UN X1P X1N X2P X2N VCM SP SN P1 P1B P2 P2B

* P2 parks every plate and the sum nodes at VCM; in P1 the plates take u, x1 and x2 while the
* sum nodes float, so each moves by the weighted sum over the whole array (about 1/17 of it).

* 20 fF unit (3.6u square): Cfu one unit, Cf1 and Cf2 eight units each, a side
xc_fup_u1 SP aup cap_cmim w=3.6u l=3.6u
xc_f1p_u1 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u2 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u3 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u4 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u5 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u6 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u7 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u8 SP a1p cap_cmim w=3.6u l=3.6u
xc_f2p_u1 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u2 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u3 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u4 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u5 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u6 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u7 SP a2p cap_cmim w=3.6u l=3.6u
xc_f2p_u8 SP a2p cap_cmim w=3.6u l=3.6u
xc_fun_u1 SN aun cap_cmim w=3.6u l=3.6u
xc_f1n_u1 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u2 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u3 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u4 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u5 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u6 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u7 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u8 SN a1n cap_cmim w=3.6u l=3.6u
xc_f2n_u1 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u2 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u3 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u4 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u5 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u6 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u7 SN a2n cap_cmim w=3.6u l=3.6u
xc_f2n_u8 SN a2n cap_cmim w=3.6u l=3.6u

* inputs onto the plates in P1; minimum TGs, 0.18 pF at most behind each
xm_i_aup_n UP P1 aup VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_aup_p UP P1B aup VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_i_aun_n UN P1 aun VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_aun_p UN P1B aun VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_i_a1p_n X1P P1 a1p VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_a1p_p X1P P1B a1p VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_i_a1n_n X1N P1 a1n VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_a1n_p X1N P1B a1n VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_i_a2p_n X2P P1 a2p VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_a2p_p X2P P1B a2p VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_i_a2n_n X2N P1 a2n VSS sg13_lv_nmos w=0.3u l=0.13u
xm_i_a2n_p X2N P1B a2n VDDA sg13_lv_pmos w=0.6u l=0.13u

* plates and sum nodes to VCM in P2
xm_r_aup_n VCM P2 aup VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_aup_p VCM P2B aup VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_aun_n VCM P2 aun VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_aun_p VCM P2B aun VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_a1p_n VCM P2 a1p VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_a1p_p VCM P2B a1p VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_a1n_n VCM P2 a1n VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_a1n_p VCM P2B a1n VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_a2p_n VCM P2 a2p VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_a2p_p VCM P2B a2p VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_a2n_n VCM P2 a2n VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_a2n_p VCM P2B a2n VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_sp_n VCM P2 SP VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_sp_p VCM P2B SP VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_r_sn_n VCM P2 SN VSS sg13_lv_nmos w=0.3u l=0.13u
xm_r_sn_p VCM P2B SN VDDA sg13_lv_pmos w=0.6u l=0.13u

* wire loads: plate routing inside the array, sum nodes to the comparator
xcp_aup aup VSS cparasitic c=1f
xcp_aun aun VSS cparasitic c=1f
xcp_a1p a1p VSS cparasitic c=4f
xcp_a1n a1n VSS cparasitic c=4f
xcp_a2p a2p VSS cparasitic c=4f
xcp_a2n a2n VSS cparasitic c=4f
.ends ffsum
