* the flat int1 with one switch of the output chopper (X6) missing
.subckt int1 VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB CHA CHAB CHB CHBB
X0 xota_da CHA OUTN VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 xota_da CHAB OUTN VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 OUTP CHA xota_db VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 OUTP CHAB xota_db VDDA sg13_lv_pmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X4 xota_da CHB outp VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 xota_da CHBB OUTP VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X7 OUTN CHBB xota_db VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X8 vgp CHA xota_ga VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X9 vgp CHAB xota_ga VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X10 vgn CHB xota_ga VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X11 xota_gb CHBB vgp VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X12 OUTP P1 xcmfb_sp VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X13 OUTP OUTN cap_cmim l=7u w=7u
X14 xsc_tp xsc_bp cap_cmim l=6.4u w=6.4u
X15 xsc_bp xsc_tp cap_cmim l=6.4u w=6.4u
X16 xsc_tn xsc_bn cap_cmim l=6.4u w=6.4u
X17 xsc_tn xsc_bn cap_cmim l=6.4u w=6.4u
X18 vgn OUTP cap_cmim l=6.4u w=6.4u
X19 VGP OUTN cap_cmim l=6.4u w=6.4u
Cw0 xsc_tp xsc_bp 2e-15
Cw1 OUTP vgn 3f
Cw2 CHA OUTP 2.234e-17
Cw3 xsc_tn VSS 5e-15
.ends int1
