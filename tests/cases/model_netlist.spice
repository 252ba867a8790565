* capacitors as the model's parameter run reads them: sc1 extracted, sc2 and ffsum schematics
.subckt sc1 VDDA VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN
X0 bn RST VCM VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 tp bp cap_cmim l=6.4u w=6.4u
X2 bp tp cap_cmim l=6.4u w=6.4u
X3 tn bn cap_cmim l=6.4u w=6.4u
X4 tn bn cap_cmim l=6.4u w=6.4u
X5 VGN OUTP cap_cmim l=6.4u w=6.4u
X6 VGN OUTP cap_cmim l=6.4u
+ w=6.4u
X7 VGP OUTN cap_cmim l=6.4u w=6.4u
X8 VGP OUTN cap_cmim l=6.4u w=6.4u
X9 VSS VSS cap_cmim l=6.4u w=6.4u
Cw0 tp bp 2e-15
Cw1 tp VSS 5e-15
Cw2 OUTN VGP 4f
.ends sc1
.subckt sc2 VDDA VSS INP INN VCM VGP VGN OUTP OUTN
xc_s2p_u1 tp bp cap_cmim w=5.7u l=5.7u
xc_s2n_u1 tn bn cap_cmim w=5.7u l=5.7u
xc_i2p_u1 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2p_u2 VGN OUTP cap_cmim w=5.7u l=5.7u
xc_i2n_u1 VGP OUTN cap_cmim w=5.7u l=5.7u
xc_i2n_u2 VGP OUTN cap_cmim w=5.7u l=5.7u
xcp_bp bp VSS cparasitic c=3f
.ends sc2
.subckt ffsum VDDA VSS UP UN X1P X1N X2P X2N VCM SP SN
xc_fup_u1 SP aup cap_cmim w=3.6u l=3.6u
xc_f1p_u1 SP a1p cap_cmim w=3.6u l=3.6u
xc_f1p_u2 SP a1p cap_cmim w=3.6u l=3.6u
xc_f2p_u1 SP a2p cap_cmim w=3.6u l=3.6u
xc_fun_u1 SN aun cap_cmim w=3.6u l=3.6u
xc_f1n_u1 SN a1n cap_cmim w=3.6u l=3.6u
xc_f1n_u2 SN a1n cap_cmim w=3.6u l=3.6u
xc_f2n_u1 SN a2n cap_cmim w=3.6u l=3.6u
.ends ffsum
