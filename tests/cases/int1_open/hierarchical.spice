* int1 as a schematic netlist gives it, with short stand-ins for its three cells
.subckt ota1 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB
xm_cho_a_bp_n db CHA OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xc_comp_p OUTP OUTN cap_cmim w=7u l=7u
.ends ota1

.subckt cmfb VDDA VSS OUTP OUTN CMC VCM VBC P1 P1B P2 P2B RST RSTB
xm_sp_n OUTP P1 sp VSS sg13_lv_nmos w=0.3u l=0.13u
.ends cmfb

.subckt sc1 VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB
xc_i1p VGN OUTP cap_cmim w=6.4u l=6.4u
.ends sc1

.subckt int1 VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB CHA CHAB CHB CHBB
xota VDDA VSS EN IB vgp vgn OUTP
+ OUTN cmc vbc CHA CHAB CHB CHBB ota1
xcmfb VDDA VSS OUTP OUTN cmc VCM vbc P1 P1B P2 P2B RST RSTB cmfb
xsc VDDA VSS INP INN VREFP VREFN VCM vgp vgn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB sc1
.ends int1
