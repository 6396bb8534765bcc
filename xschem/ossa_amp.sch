v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CORE} -40 -80 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0
l=1u
w=27u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l_MP0_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l_MP0_G sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 20 -30 2 0 {name=l_MP0_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 2 0 {name=l_MP0_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP1
l=0.5u
w=90u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 30 2 0 {name=l_MP1_D sig_type=std_logic lab=F1}
C {lab_pin.sym} 200 0 0 0 {name=l_MP1_G sig_type=std_logic lab=INP}
C {lab_pin.sym} 240 -30 2 0 {name=l_MP1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 0 2 0 {name=l_MP1_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MP2
l=0.5u
w=90u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 30 2 0 {name=l_MP2_D sig_type=std_logic lab=F2}
C {lab_pin.sym} 420 0 0 0 {name=l_MP2_G sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 -30 2 0 {name=l_MP2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 0 2 0 {name=l_MP2_B sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MN1
l=2u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -30 2 0 {name=l_MN1_D sig_type=std_logic lab=F1}
C {lab_pin.sym} 640 0 0 0 {name=l_MN1_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 680 30 2 0 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 2 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MN2
l=2u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -30 2 0 {name=l_MN2_D sig_type=std_logic lab=F2}
C {lab_pin.sym} 860 0 0 0 {name=l_MN2_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 900 30 2 0 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 2 0 {name=l_MN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MN3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 2 0 {name=l_MN3_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 0 0 0 {name=l_MN3_G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1120 30 2 0 {name=l_MN3_S sig_type=std_logic lab=F1}
C {lab_pin.sym} 1120 0 2 0 {name=l_MN3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MN4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -30 2 0 {name=l_MN4_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 0 0 0 {name=l_MN4_G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1340 30 2 0 {name=l_MN4_S sig_type=std_logic lab=F2}
C {lab_pin.sym} 1340 0 2 0 {name=l_MN4_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MP3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 30 2 0 {name=l_MP3_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 0 0 0 {name=l_MP3_G sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1560 -30 2 0 {name=l_MP3_S sig_type=std_logic lab=X1}
C {lab_pin.sym} 1560 0 2 0 {name=l_MP3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 2 0 {name=l_MP4_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l_MP4_G sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 170 2 0 {name=l_MP4_S sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 200 2 0 {name=l_MP4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MP5
l=1u
w=6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 230 2 0 {name=l_MP5_D sig_type=std_logic lab=X1}
C {lab_pin.sym} 200 200 0 0 {name=l_MP5_G sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 240 170 2 0 {name=l_MP5_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 200 2 0 {name=l_MP5_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=MP6
l=1u
w=6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 230 2 0 {name=l_MP6_D sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 200 0 0 {name=l_MP6_G sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 460 170 2 0 {name=l_MP6_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 460 200 2 0 {name=l_MP6_B sig_type=std_logic lab=VDD}
T {BIAS} -40 320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP7
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 2 0 {name=l_MP7_D sig_type=std_logic lab=VBPB}
C {lab_pin.sym} -20 400 0 0 {name=l_MP7_G sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 20 370 2 0 {name=l_MP7_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 400 2 0 {name=l_MP7_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 0 {name=MN6
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 370 2 0 {name=l_MN6_D sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 200 400 0 0 {name=l_MN6_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 240 430 2 0 {name=l_MN6_S sig_type=std_logic lab=RS}
C {lab_pin.sym} 240 400 2 0 {name=l_MN6_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 440 400 0 0 {name=R1
w=0.5u
l=86u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 370 2 0 {name=l_R1_P sig_type=std_logic lab=RS}
C {lab_pin.sym} 440 430 2 0 {name=l_R1_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MP8
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 430 2 0 {name=l_MP8_D sig_type=std_logic lab=NB1}
C {lab_pin.sym} 640 400 0 0 {name=l_MP8_G sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 680 370 2 0 {name=l_MP8_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 400 2 0 {name=l_MP8_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MN5
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 370 2 0 {name=l_MN5_D sig_type=std_logic lab=NB1}
C {lab_pin.sym} 860 400 0 0 {name=l_MN5_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 900 430 2 0 {name=l_MN5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 400 2 0 {name=l_MN5_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP10
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 430 2 0 {name=l_MP10_D sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1080 400 0 0 {name=l_MP10_G sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 1120 370 2 0 {name=l_MP10_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 400 2 0 {name=l_MP10_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MN7
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 370 2 0 {name=l_MN7_D sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1300 400 0 0 {name=l_MN7_G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1340 430 2 0 {name=l_MN7_S sig_type=std_logic lab=RC}
C {lab_pin.sym} 1340 400 2 0 {name=l_MN7_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=R2
w=0.5u
l=194.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1540 370 2 0 {name=l_R2_P sig_type=std_logic lab=RC}
C {lab_pin.sym} 1540 430 2 0 {name=l_R2_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN10
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l_MN10_D sig_type=std_logic lab=VCP}
C {lab_pin.sym} -20 600 0 0 {name=l_MN10_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 630 2 0 {name=l_MN10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l_MN10_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MP11
l=6u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 630 2 0 {name=l_MP11_D sig_type=std_logic lab=VCP}
C {lab_pin.sym} 200 600 0 0 {name=l_MP11_G sig_type=std_logic lab=VCP}
C {lab_pin.sym} 240 570 2 0 {name=l_MP11_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 600 2 0 {name=l_MP11_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MN9
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 570 2 0 {name=l_MN9_D sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 420 600 0 0 {name=l_MN9_G sig_type=std_logic lab=NB1}
C {lab_pin.sym} 460 630 2 0 {name=l_MN9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 600 2 0 {name=l_MN9_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MP12
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 630 2 0 {name=l_MP12_D sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 640 600 0 0 {name=l_MP12_G sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 680 570 2 0 {name=l_MP12_S sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 600 2 0 {name=l_MP12_B sig_type=std_logic lab=VDD}
T {START-UP} -40 720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP13
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 2 0 {name=l_MP13_D sig_type=std_logic lab=ST}
C {lab_pin.sym} -20 800 0 0 {name=l_MP13_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 770 2 0 {name=l_MP13_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 2 0 {name=l_MP13_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MN11
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 770 2 0 {name=l_MN11_D sig_type=std_logic lab=ST}
C {lab_pin.sym} 200 800 0 0 {name=l_MN11_G sig_type=std_logic lab=VCN}
C {lab_pin.sym} 240 830 2 0 {name=l_MN11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 800 2 0 {name=l_MN11_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MN12
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 770 2 0 {name=l_MN12_D sig_type=std_logic lab=VBPB}
C {lab_pin.sym} 420 800 0 0 {name=l_MN12_G sig_type=std_logic lab=ST}
C {lab_pin.sym} 460 830 2 0 {name=l_MN12_S sig_type=std_logic lab=NB1}
C {lab_pin.sym} 460 800 2 0 {name=l_MN12_B sig_type=std_logic lab=VSS}
T {POWER-DOWN} -40 920 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP14
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 2 0 {name=l_MP14_D sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 1000 0 0 {name=l_MP14_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 970 2 0 {name=l_MP14_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1000 2 0 {name=l_MP14_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1000 0 0 {name=MN14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 970 2 0 {name=l_MN14_D sig_type=std_logic lab=NB1}
C {lab_pin.sym} 200 1000 0 0 {name=l_MN14_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 240 1030 2 0 {name=l_MN14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1000 2 0 {name=l_MN14_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 0 {name=MN15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 970 2 0 {name=l_MN15_D sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 1000 0 0 {name=l_MN15_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 460 1030 2 0 {name=l_MN15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1000 2 0 {name=l_MN15_B sig_type=std_logic lab=VSS}
T {CMFB} -40 1120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1
model=cap_cmim
w=5.72u
l=5.72u
m=2
spiceprefix=X
}
C {lab_pin.sym} 0 1170 2 0 {name=l_C1_c0 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1230 2 0 {name=l_C1_c1 sig_type=std_logic lab=VCMFB}
C {sg13g2_pr/cap_cmim.sym} 220 1200 0 0 {name=C2
model=cap_cmim
w=5.72u
l=5.72u
m=2
spiceprefix=X
}
C {lab_pin.sym} 220 1170 2 0 {name=l_C2_c0 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 1230 2 0 {name=l_C2_c1 sig_type=std_logic lab=VCMFB}
C {sg13g2_pr/cap_cmim.sym} 440 1200 0 0 {name=C3
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 1170 2 0 {name=l_C3_c0 sig_type=std_logic lab=UP}
C {lab_pin.sym} 440 1230 2 0 {name=l_C3_c1 sig_type=std_logic lab=LP}
C {sg13g2_pr/cap_cmim.sym} 660 1200 0 0 {name=C4
model=cap_cmim
w=5.72u
l=5.72u
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 1170 2 0 {name=l_C4_c0 sig_type=std_logic lab=UN}
C {lab_pin.sym} 660 1230 2 0 {name=l_C4_c1 sig_type=std_logic lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MN20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 1170 2 0 {name=l_MN20_D sig_type=std_logic lab=UP}
C {lab_pin.sym} 860 1200 0 0 {name=l_MN20_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 900 1230 2 0 {name=l_MN20_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 900 1200 2 0 {name=l_MN20_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MP20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1230 2 0 {name=l_MP20_D sig_type=std_logic lab=UP}
C {lab_pin.sym} 1080 1200 0 0 {name=l_MP20_G sig_type=std_logic lab=PH3B}
C {lab_pin.sym} 1120 1170 2 0 {name=l_MP20_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1120 1200 2 0 {name=l_MP20_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=MN21
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1170 2 0 {name=l_MN21_D sig_type=std_logic lab=LP}
C {lab_pin.sym} 1300 1200 0 0 {name=l_MN21_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 1340 1230 2 0 {name=l_MN21_S sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1340 1200 2 0 {name=l_MN21_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1200 0 0 {name=MP21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 1230 2 0 {name=l_MP21_D sig_type=std_logic lab=LP}
C {lab_pin.sym} 1520 1200 0 0 {name=l_MP21_G sig_type=std_logic lab=PH3B}
C {lab_pin.sym} 1560 1170 2 0 {name=l_MP21_S sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1560 1200 2 0 {name=l_MP21_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 2 0 {name=l_MN22_D sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 1400 0 0 {name=l_MN22_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 20 1430 2 0 {name=l_MN22_S sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1400 2 0 {name=l_MN22_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=MP22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 1430 2 0 {name=l_MP22_D sig_type=std_logic lab=UP}
C {lab_pin.sym} 200 1400 0 0 {name=l_MP22_G sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 240 1370 2 0 {name=l_MP22_S sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 240 1400 2 0 {name=l_MP22_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MN23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1370 2 0 {name=l_MN23_D sig_type=std_logic lab=LP}
C {lab_pin.sym} 420 1400 0 0 {name=l_MN23_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 460 1430 2 0 {name=l_MN23_S sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 460 1400 2 0 {name=l_MN23_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=MP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 1430 2 0 {name=l_MP23_D sig_type=std_logic lab=LP}
C {lab_pin.sym} 640 1400 0 0 {name=l_MP23_G sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 680 1370 2 0 {name=l_MP23_S sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 680 1400 2 0 {name=l_MP23_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MN24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 1370 2 0 {name=l_MN24_D sig_type=std_logic lab=UN}
C {lab_pin.sym} 860 1400 0 0 {name=l_MN24_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 900 1430 2 0 {name=l_MN24_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 900 1400 2 0 {name=l_MN24_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MP24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1430 2 0 {name=l_MP24_D sig_type=std_logic lab=UN}
C {lab_pin.sym} 1080 1400 0 0 {name=l_MP24_G sig_type=std_logic lab=PH3B}
C {lab_pin.sym} 1120 1370 2 0 {name=l_MP24_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1120 1400 2 0 {name=l_MP24_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MN25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1370 2 0 {name=l_MN25_D sig_type=std_logic lab=LN}
C {lab_pin.sym} 1300 1400 0 0 {name=l_MN25_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 1340 1430 2 0 {name=l_MN25_S sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1340 1400 2 0 {name=l_MN25_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1400 0 0 {name=MP25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 1430 2 0 {name=l_MP25_D sig_type=std_logic lab=LN}
C {lab_pin.sym} 1520 1400 0 0 {name=l_MP25_G sig_type=std_logic lab=PH3B}
C {lab_pin.sym} 1560 1370 2 0 {name=l_MP25_S sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1560 1400 2 0 {name=l_MP25_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 2 0 {name=l_MN26_D sig_type=std_logic lab=UN}
C {lab_pin.sym} -20 1600 0 0 {name=l_MN26_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 20 1630 2 0 {name=l_MN26_S sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1600 2 0 {name=l_MN26_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1600 0 0 {name=MP26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 1630 2 0 {name=l_MP26_D sig_type=std_logic lab=UN}
C {lab_pin.sym} 200 1600 0 0 {name=l_MP26_G sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 240 1570 2 0 {name=l_MP26_S sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 1600 2 0 {name=l_MP26_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MN27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 1570 2 0 {name=l_MN27_D sig_type=std_logic lab=LN}
C {lab_pin.sym} 420 1600 0 0 {name=l_MN27_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 460 1630 2 0 {name=l_MN27_S sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 460 1600 2 0 {name=l_MN27_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1600 0 0 {name=MP27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 1630 2 0 {name=l_MP27_D sig_type=std_logic lab=LN}
C {lab_pin.sym} 640 1600 0 0 {name=l_MP27_G sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 680 1570 2 0 {name=l_MP27_S sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 680 1600 2 0 {name=l_MP27_B sig_type=std_logic lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 90 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 180 0 0 {name=p7 lab=VOCM}
C {iopin.sym} -300 210 0 0 {name=p8 lab=VCMFB}
C {ipin.sym} -300 240 0 0 {name=p9 lab=PD}
C {ipin.sym} -300 270 0 0 {name=p10 lab=PH3}
C {ipin.sym} -300 300 0 0 {name=p11 lab=PH3B}
C {ipin.sym} -300 330 0 0 {name=p12 lab=PH4}
C {ipin.sym} -300 360 0 0 {name=p13 lab=PH4B}
