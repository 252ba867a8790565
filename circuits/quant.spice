* quant: StrongARM comparator, SR latch and DAC select of the 1-bit quantizer

.subckt quant VDDA VDDD VSS SP SN CMPCLK P2 P2B OUT DP DPB DN DNB

* ---- clock buffer on VDDA ----
xm_ckb_p ckb CMPCLK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_ckb_n ckb CMPCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_ck_p ck ckb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
xm_ck_n ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- StrongARM ----
* tail: switch, sized so the pair's sources sit near 0.1 V at ss 0 C (inputs at VCM 0.6 V)
xm_tail tl ck VSS VSS sg13_lv_nmos w=2u l=0.13u
* input pair: 2u/0.25u, gm for speed at low current, L above minimum for matching
xm_in_p dip SP tl VSS sg13_lv_nmos w=2u l=0.25u
xm_in_n din SN tl VSS sg13_lv_nmos w=2u l=0.25u
* latch: NMOS on the pair's drains, PMOS to VDDA
xm_ln_p op on dip VSS sg13_lv_nmos w=1u l=0.13u
xm_ln_n on op din VSS sg13_lv_nmos w=1u l=0.13u
xm_lp_p op on VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xm_lp_n on op VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* reset (precharge) PMOS: small, they load the latch nodes
xm_rs_op op ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xm_rs_on on ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xm_rs_dp dip ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xm_rs_dn din ck VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* ---- output inverters on VDDA (equal loads on op and on) ----
xm_os_p sset op VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_os_n sset op VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_or_p rset on VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xm_or_n rset on VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- SR latch on VDDD: Q = NOR(rset, QB), QB = NOR(sset, Q) ----
xm_q_pa q_m rset VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_q_pb q qb q_m VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_q_na q rset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_q_nb q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_qb_pa qb_m sset VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_qb_pb qb q qb_m VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_qb_na qb sset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_qb_nb qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- DAC select: sel_p = NAND(P2, Q), DP = !dp_n, DPB = !DP; likewise DN from QB ----
* Q is high only while QB is low (NOR latch), so DP and DN are never high together, also while
* the comparator resets and while the latch flips.
xm_sp_pa sel_p P2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xm_sp_pb sel_p q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xm_sp_na sel_p P2 sp_m VSS sg13_lv_nmos w=0.5u l=0.13u
xm_sp_nb sp_m q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* drivers for 0.5 pF: NMOS 1u / PMOS 2u, edges of about 1-2 ns
xm_dp_p DP sel_p VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_dp_n DP sel_p VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_dpb_p DPB DP VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_dpb_n DPB DP VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_sn_pa sel_n P2 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xm_sn_pb sel_n qb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
xm_sn_na sel_n P2 sn_m VSS sg13_lv_nmos w=0.5u l=0.13u
xm_sn_nb sn_m qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm_dn_p DN sel_n VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_dn_n DN sel_n VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_dnb_p DNB DN VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_dnb_n DNB DN VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- output buffer: OUT = !QB (= Q) ----
xm_out_p OUT qb VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xm_out_n OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- wire loads (estimates: 1-3 fF for local nets, equal on both comparator sides) ----
xcp_ckb ckb VSS cparasitic c=2f
xcp_ck ck VSS cparasitic c=3f
xcp_tl tl VSS cparasitic c=2f
xcp_dip dip VSS cparasitic c=1f
xcp_din din VSS cparasitic c=1f
xcp_op op VSS cparasitic c=2f
xcp_on on VSS cparasitic c=2f
xcp_sset sset VSS cparasitic c=2f
xcp_rset rset VSS cparasitic c=2f
xcp_q q VSS cparasitic c=3f
xcp_qb qb VSS cparasitic c=3f
xcp_q_m q_m VSS cparasitic c=0.5f
xcp_qb_m qb_m VSS cparasitic c=0.5f
xcp_sel_p sel_p VSS cparasitic c=2f
xcp_sel_n sel_n VSS cparasitic c=2f
xcp_sp_m sp_m VSS cparasitic c=0.5f
xcp_sn_m sn_m VSS cparasitic c=0.5f
.ends quant
