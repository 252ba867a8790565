* int2 second integrator: ota2, cmfb and sc2 (a level above, included by decks)
.subckt int2 VDDA VSS EN IB INP INN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB
xota VDDA VSS EN IB vgp vgn OUTP OUTN cmc vbc ota2
xcmfb VDDA VSS OUTP OUTN cmc VCM vbc P1 P1B P2 P2B RST RSTB cmfb
xsc VDDA VSS INP INN VCM vgp vgn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB RST RSTB sc2
.ends int2
