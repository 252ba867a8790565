* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt int1 VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB CHA CHAB CHB CHBB
xota VDDA VSS EN IB vgp vgn OUTP OUTN cmc vbc CHA CHAB CHB CHBB ota1
xcmfb VDDA VSS OUTP OUTN cmc VCM vbc P1 P1B P2 P2B RST RSTB cmfb
xsc VDDA VSS INP INN VREFP VREFN VCM vgp vgn OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB sc1
.ends int1
xbias vdda 0 bias_en ib1 ib2 bok bias
xint1 vdda 0 bias_en ib1 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb cha chab chb chbb int1
xm_ib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xc_s2p x1p vcm cap_cmim w=8.165u l=8.165u
xcw_p1 p1 0 cparasitic c=100f
.control
tran 1n 10u
.endc
.end
