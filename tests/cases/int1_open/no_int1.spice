* ota1, cmfb and sc1 without the level above
.subckt ota1 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB
xm_cho_a_bp_n db CHA OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends ota1

.subckt cmfb VDDA VSS OUTP OUTN CMC VCM VBC P1 P1B P2 P2B RST RSTB
xm_sp_n OUTP P1 sp VSS sg13_lv_nmos w=0.3u l=0.13u
.ends cmfb

.subckt sc1 VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB
xc_i1p VGN OUTP cap_cmim w=6.4u l=6.4u
.ends sc1
