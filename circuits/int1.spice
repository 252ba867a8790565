* int1 first integrator: ota1 with its choppers, cmfb and sc1 (a level above, included by decks)
.subckt int1 VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB CHA CHAB CHB CHBB
xota VDDA VSS EN IB vgp vgn OUTP OUTN cmc vbc CHA CHAB CHB CHBB ota1
xcmfb VDDA VSS OUTP OUTN cmc VCM vbc P1 P1B P2 P2B RST RSTB cmfb
xsc VDDA VSS INP INN VREFP VREFN VCM vgp vgn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB sc1
.ends int1
