* clkgen: two-phase non-overlapping clocks with early phases, chopper divider and comparator clock

.subckt clkgen VDDD VSS CLK EN CHEN P1 P1B P1E P1EB P2 P2B P2E P2EB CHA CHAB CHB CHBB CMPCLK

* input stage: gated clocks
xm_ck_p clkb CLK VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_ck_n clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* x1 = NAND(CLK, EN): high blocks P1
xm_x1_pa x1 CLK VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_x1_pb x1 EN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_x1_na x1 CLK x1_m VSS sg13_lv_nmos w=0.6u l=0.13u
xm_x1_nb x1_m EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* x2 = NAND(!CLK, EN): high blocks P2 and holds CMPCLK low
xm_x2_pa x2 clkb VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_x2_pb x2 EN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_x2_na x2 clkb x2_m VSS sg13_lv_nmos w=0.6u l=0.13u
xm_x2_nb x2_m EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* non-overlap latch: n1 = NOR(x1, p2d), n2 = NOR(x2, p1d)
* Each phase waits for the other's last line (P1B, P2B) through the RC delay, so the gap
* cannot close at any corner.
xm_n1_pa n1_m x1 VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_n1_pb n1 p2d n1_m VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_n1_na n1 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_n1_nb n1 p2d VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_n2_pa n2_m x2 VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_n2_pb n2 p1d n2_m VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_n2_na n2 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_n2_nb n2 p1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* phase 1 driver chain: n1 -> a1 -> P1E -> P1EB -> P1 -> P1B
* pre-driver fan-out about 5 into the 3u/6u drivers
xm_a1_p a1 n1 VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_a1_n a1 n1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* drivers: 1.5 pF each; NMOS 3u / PMOS 6u give edges of about 1-2 ns at ss 0 C 1.14 V
xm_p1e_p P1E a1 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p1e_n P1E a1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p1eb_p P1EB P1E VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p1eb_n P1EB P1E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p1_p P1 P1EB VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p1_n P1 P1EB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p1b_p P1B P1 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p1b_n P1B P1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3

* phase 2 driver chain: n2 -> a2 -> P2E -> P2EB -> P2 -> P2B
xm_a2_p a2 n2 VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
xm_a2_n a2 n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xm_p2e_p P2E a2 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p2e_n P2E a2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p2eb_p P2EB P2E VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p2eb_n P2EB P2E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p2_p P2 P2EB VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p2_n P2 P2EB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xm_p2b_p P2B P2 VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=3
xm_p2b_n P2B P2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3

* non-overlap delays: late complement line -> RC -> inverter (p1d = P1 delayed)
* rppd 0.5u x 150u and cap_cmim 15.5u x 15.5u (about 360 fF). From a CLK edge to the other
* phase closing: 18 ns at tt, 24.5 ns at ss_cold, 13.5 ns at ff_hot
xr_d1 P1B p1rc VSS rppd w=0.5e-6 l=150e-6
xc_d1 p1rc VSS cap_cmim w=15.5e-6 l=15.5e-6
* small inverter: its input moves slowly; long L keeps its crowbar current low
xm_d1_p p1d p1rc VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u
xm_d1_n p1d p1rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xr_d2 P2B p2rc VSS rppd w=0.5e-6 l=150e-6
xc_d2 p2rc VSS cap_cmim w=15.5e-6 l=15.5e-6
xm_d2_p p2d p2rc VDDD VDDD sg13_lv_pmos w=0.3u l=0.5u
xm_d2_n p2d p2rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* comparator clock: CMPCLK = NOR(x2, P1)
* weak PMOS stack, strong NMOS: the P1 input threshold is low, so CMPCLK rises only once the
* P1 line is near VSS (sampling switches open); falls with x2 at CLK rise
xm_cc_pa cc_m x2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
xm_cc_pb CMPCLK P1 cc_m VDDD sg13_lv_pmos w=1u l=0.13u
xm_cc_na CMPCLK x2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_cc_nb CMPCLK P1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* chopper: CHEN buffer, toggle flop (clocked by P2 falling), break-before-make
xm_chn_p chenb CHEN VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_chn_n chenb CHEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* D = NOR(q, chenb) = !q while chopping, 0 (state A) while CHEN is low
xm_dd_pa dd_m q VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_dd_pb dd chenb dd_m VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_dd_na dd q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_dd_nb dd chenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* latch enables: men = P2 & !x2 (master), sen = !P2 & x2 (slave). x2 moves ahead of P2 on both
* edges, so one latch closes before the other opens. P2 and P2B alone overlap for the skew of
* the P2B driver, which lets a change race through both latches.
xm_x2b_p x2b x2 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_x2b_n x2b x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_men_pa men_m P2B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_men_pb men x2 men_m VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_men_na men P2B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_men_nb men x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_menb_p menb men VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_menb_n menb men VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_sen_pa sen_m P2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_sen_pb sen x2b sen_m VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_sen_na sen P2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_sen_nb sen x2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm_senb_p senb sen VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_senb_n senb sen VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* master: transparent while men, held by a clocked feedback inverter while it is closed
xm_tgm_n dd men ms VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tgm_p dd menb ms VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_mi_p mo ms VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_mi_n mo ms VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_mf_pa mf_p mo VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_mf_pb ms men mf_p VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_mf_na ms menb mf_n VSS sg13_lv_nmos w=0.15u l=0.13u
xm_mf_nb mf_n mo VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* slave: transparent while sen, so q changes right after P2 falls
xm_tgs_n mo sen ss VSS sg13_lv_nmos w=0.3u l=0.13u
xm_tgs_p mo senb ss VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_si_p q ss VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xm_si_n q ss VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm_sf_pa sf_p q VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_sf_pb ss sen sf_p VDDD sg13_lv_pmos w=0.3u l=0.13u
xm_sf_na ss senb sf_n VSS sg13_lv_nmos w=0.15u l=0.13u
xm_sf_nb sf_n q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* clear to state A while CHEN is low: the flop is not clocked in power-down, and a stored B
* would switch the choppers at the CHEN edge, outside the gap. Each clear outdrives the
* two-device feedback stack of its latch.
xm_clr_m ms chenb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xm_clr_s ss CHEN VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u
* CHA = AOI21(q, CHEN ; CHB_d): low in state B (q & CHEN) or while CHB is (delayed) still on
xm_ca_pa ca_m q VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_ca_pb ca_m CHEN VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_ca_pc CHA chbd ca_m VDDD sg13_lv_pmos w=2u l=0.13u
xm_ca_na CHA q ca_n VSS sg13_lv_nmos w=1u l=0.13u
xm_ca_nb ca_n CHEN VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_ca_nc CHA chbd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* CHB = NOR3(ss = !q, chenb, CHA_d)
xm_cb_pa cb_m1 ss VDDD VDDD sg13_lv_pmos w=3u l=0.13u
xm_cb_pb cb_m2 chenb cb_m1 VDDD sg13_lv_pmos w=3u l=0.13u
xm_cb_pc CHB chad cb_m2 VDDD sg13_lv_pmos w=3u l=0.13u
xm_cb_na CHB ss VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm_cb_nb CHB chenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xm_cb_nc CHB chad VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* complements
xm_cab_p CHAB CHA VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_cab_n CHAB CHA VSS VSS sg13_lv_nmos w=1u l=0.13u
xm_cbb_p CHBB CHB VDDD VDDD sg13_lv_pmos w=2u l=0.13u
xm_cbb_n CHBB CHB VSS VSS sg13_lv_nmos w=1u l=0.13u
* break delays: long-L inverters from the complements (chad = CHA delayed), set the dead time
xm_cad_p chad CHAB VDDD VDDD sg13_lv_pmos w=0.15u l=3u
xm_cad_n chad CHAB VSS VSS sg13_lv_nmos w=0.15u l=3u
xm_cbd_p chbd CHBB VDDD VDDD sg13_lv_pmos w=0.15u l=3u
xm_cbd_n chbd CHBB VSS VSS sg13_lv_nmos w=0.15u l=3u

* wire loads (estimates)
xcp_clkb clkb VSS cparasitic c=3f
xcp_x1 x1 VSS cparasitic c=3f
xcp_x2 x2 VSS cparasitic c=5f
xcp_x1_m x1_m VSS cparasitic c=0.5f
xcp_x2_m x2_m VSS cparasitic c=0.5f
xcp_n1 n1 VSS cparasitic c=2f
xcp_n2 n2 VSS cparasitic c=2f
xcp_n1_m n1_m VSS cparasitic c=0.5f
xcp_n2_m n2_m VSS cparasitic c=0.5f
xcp_a1 a1 VSS cparasitic c=3f
xcp_a2 a2 VSS cparasitic c=3f
xcp_p1rc p1rc VSS cparasitic c=5f
xcp_p2rc p2rc VSS cparasitic c=5f
xcp_p1d p1d VSS cparasitic c=5f
xcp_p2d p2d VSS cparasitic c=5f
xcp_cc_m cc_m VSS cparasitic c=0.5f
xcp_chenb chenb VSS cparasitic c=3f
xcp_dd dd VSS cparasitic c=2f
xcp_x2b x2b VSS cparasitic c=2f
xcp_men men VSS cparasitic c=2f
xcp_menb menb VSS cparasitic c=2f
xcp_sen sen VSS cparasitic c=2f
xcp_senb senb VSS cparasitic c=2f
xcp_men_m men_m VSS cparasitic c=0.5f
xcp_sen_m sen_m VSS cparasitic c=0.5f
xcp_mf_p mf_p VSS cparasitic c=0.5f
xcp_mf_n mf_n VSS cparasitic c=0.5f
xcp_sf_p sf_p VSS cparasitic c=0.5f
xcp_sf_n sf_n VSS cparasitic c=0.5f
xcp_dd_m dd_m VSS cparasitic c=0.5f
xcp_ms ms VSS cparasitic c=2f
xcp_mo mo VSS cparasitic c=2f
xcp_ss ss VSS cparasitic c=3f
xcp_q q VSS cparasitic c=3f
xcp_ca_m ca_m VSS cparasitic c=1f
xcp_ca_n ca_n VSS cparasitic c=0.5f
xcp_cb_m1 cb_m1 VSS cparasitic c=0.5f
xcp_cb_m2 cb_m2 VSS cparasitic c=0.5f
xcp_chad chad VSS cparasitic c=5f
xcp_chbd chbd VSS cparasitic c=5f
.ends clkgen
