* The cells of a small extracted-style case
* ota1, extracted by Magic
.subckt ota1 VDDA VSS EN IB INP INN OUTP OUTN CMC VBC CHA CHAB CHB CHBB
X0 ga CHA INP VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.5u l=0.13u pre_layout=0
X1 INN CHBB ga VDDA sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=2u l=0.13u
+ pre_layout=0
X2 pa ga tail VSS sg13_lv_nmos w=5u l=1u pre_layout=0
X3 da CHB OUTP VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0
X4 VDDA vbp vbp VDDA sg13_lv_pmos w=4u l=2u pre_layout=0
X5 OUTP OUTN cap_cmim l=7u w=7u
C0 da VSS 1.5f
.ends ota1

* cmfb, extracted by Magic
.subckt cmfb VDDA VSS OUTP OUTN CMC VCM VBC P1 P1B P2 P2B RST RSTB
X0 CMC RST VBC VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X1 OUTP P1 crp_o VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X2 OUTP CMC cap_cmim l=8.165u w=8.165u
.ends cmfb

* sc1, extracted by Magic
.subckt sc1 VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB
X0 VCM P1E tp VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X1 bp P1 INP VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 VREFP DPB bp VDDA sg13_lv_pmos w=2u l=0.13u pre_layout=0
X3 VCM RSTB tp VDDA sg13_lv_pmos w=0.6u l=0.13u pre_layout=0
X4 tp bp cap_cmim l=6.4u w=6.4u
X5 VSS VSS cap_cmim l=6.4u w=6.4u
.ends sc1

.subckt bias VDDA VSS EN IB1 IB2 BOK
xm_n1 ng ng VSS VSS sg13_lv_nmos w=4u l=2u
xr_s1 nr nr1 VSS rppd w=0.5e-6 l=30e-6
.ends bias
