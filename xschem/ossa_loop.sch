v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ossa_loop: written by lodica top draw (make draw-top) from lodica/top.tcl and designs/ossa.tcl} -300 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l_MPH_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MPH_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 2 0 {name=l_MPH_D sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 0 2 0 {name=l_MPH_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MKGA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 2 0 {name=l_MKGA_D sig_type=std_logic lab=KH}
C {lab_pin.sym} -20 160 0 0 {name=l_MKGA_G sig_type=std_logic lab=PMT}
C {lab_pin.sym} 20 190 2 0 {name=l_MKGA_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 2 0 {name=l_MKGA_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MKGB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l_MKGB_D sig_type=std_logic lab=KH}
C {lab_pin.sym} -20 320 0 0 {name=l_MKGB_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 350 2 0 {name=l_MKGB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 2 0 {name=l_MKGB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MKGC
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=l_MKGC_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l_MKGC_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 510 2 0 {name=l_MKGC_D sig_type=std_logic lab=KG1}
C {lab_pin.sym} 20 480 2 0 {name=l_MKGC_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MKGD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 2 0 {name=l_MKGD_S sig_type=std_logic lab=KG1}
C {lab_pin.sym} -20 640 0 0 {name=l_MKGD_G sig_type=std_logic lab=PMT}
C {lab_pin.sym} 20 670 2 0 {name=l_MKGD_D sig_type=std_logic lab=KH}
C {lab_pin.sym} 20 640 2 0 {name=l_MKGD_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MKIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 2 0 {name=l_MKIP_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l_MKIP_G sig_type=std_logic lab=KH}
C {lab_pin.sym} 20 830 2 0 {name=l_MKIP_D sig_type=std_logic lab=KHB}
C {lab_pin.sym} 20 800 2 0 {name=l_MKIP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MKIA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l_MKIA_D sig_type=std_logic lab=KHB}
C {lab_pin.sym} -20 960 0 0 {name=l_MKIA_G sig_type=std_logic lab=KH}
C {lab_pin.sym} 20 990 2 0 {name=l_MKIA_S sig_type=std_logic lab=KG2}
C {lab_pin.sym} 20 960 2 0 {name=l_MKIA_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MKIB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 2 0 {name=l_MKIB_D sig_type=std_logic lab=KG2}
C {lab_pin.sym} -20 1120 0 0 {name=l_MKIB_G sig_type=std_logic lab=KH}
C {lab_pin.sym} 20 1150 2 0 {name=l_MKIB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 2 0 {name=l_MKIB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MKD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 2 0 {name=l_MKD_D sig_type=std_logic lab=K}
C {lab_pin.sym} -20 1280 0 0 {name=l_MKD_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1310 2 0 {name=l_MKD_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1280 2 0 {name=l_MKD_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPB
l=2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 2 0 {name=l_MPB_S sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1440 0 0 {name=l_MPB_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1470 2 0 {name=l_MPB_D sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1440 2 0 {name=l_MPB_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB
w=0.5u
l=1500u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 -30 2 0 {name=l_RB_P sig_type=std_logic lab=PB}
C {lab_pin.sym} 260 30 2 0 {name=l_RB_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MPT
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 130 2 0 {name=l_MPT_S sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 240 160 0 0 {name=l_MPT_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 190 2 0 {name=l_MPT_D sig_type=std_logic lab=TL}
C {lab_pin.sym} 280 160 2 0 {name=l_MPT_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=MP1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 2 0 {name=l_MP1_S sig_type=std_logic lab=TL}
C {lab_pin.sym} 240 320 0 0 {name=l_MP1_G sig_type=std_logic lab=X}
C {lab_pin.sym} 280 350 2 0 {name=l_MP1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 320 2 0 {name=l_MP1_B sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MP2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 450 2 0 {name=l_MP2_S sig_type=std_logic lab=TL}
C {lab_pin.sym} 240 480 0 0 {name=l_MP2_G sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 280 510 2 0 {name=l_MP2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 480 2 0 {name=l_MP2_B sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 610 2 0 {name=l_MN1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 640 0 0 {name=l_MN1_G sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 670 2 0 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 640 2 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 770 2 0 {name=l_MN2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 800 0 0 {name=l_MN2_G sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 830 2 0 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 2 0 {name=l_MN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MN3
l=2u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 930 2 0 {name=l_MN3_D sig_type=std_logic lab=VK2}
C {lab_pin.sym} 240 960 0 0 {name=l_MN3_G sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 990 2 0 {name=l_MN3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 2 0 {name=l_MN3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=MP3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1090 2 0 {name=l_MP3_S sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 240 1120 0 0 {name=l_MP3_G sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 1150 2 0 {name=l_MP3_D sig_type=std_logic lab=VK2}
C {lab_pin.sym} 280 1120 2 0 {name=l_MP3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=MND
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1250 2 0 {name=l_MND_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 240 1280 0 0 {name=l_MND_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 1310 2 0 {name=l_MND_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1280 2 0 {name=l_MND_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MFR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1410 2 0 {name=l_MFR_D sig_type=std_logic lab=FR}
C {lab_pin.sym} 240 1440 0 0 {name=l_MFR_G sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 280 1470 2 0 {name=l_MFR_S sig_type=std_logic lab=VK2}
C {lab_pin.sym} 280 1440 2 0 {name=l_MFR_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MFP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 2 0 {name=l_MFP_D sig_type=std_logic lab=FR}
C {lab_pin.sym} 500 0 0 0 {name=l_MFP_G sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 540 30 2 0 {name=l_MFP_S sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 0 2 0 {name=l_MFP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MFU
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 130 2 0 {name=l_MFU_D sig_type=std_logic lab=X}
C {lab_pin.sym} 500 160 0 0 {name=l_MFU_G sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 540 190 2 0 {name=l_MFU_S sig_type=std_logic lab=VK2}
C {lab_pin.sym} 540 160 2 0 {name=l_MFU_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MSAP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 290 2 0 {name=l_MSAP_D sig_type=std_logic lab=SP}
C {lab_pin.sym} 500 320 0 0 {name=l_MSAP_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 540 350 2 0 {name=l_MSAP_S sig_type=std_logic lab=AP}
C {lab_pin.sym} 540 320 2 0 {name=l_MSAP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MSAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 450 2 0 {name=l_MSAN_D sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 480 0 0 {name=l_MSAN_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 540 510 2 0 {name=l_MSAN_S sig_type=std_logic lab=AN}
C {lab_pin.sym} 540 480 2 0 {name=l_MSAN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MSXP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l_MSXP_D sig_type=std_logic lab=SXP}
C {lab_pin.sym} 500 640 0 0 {name=l_MSXP_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 540 670 2 0 {name=l_MSXP_S sig_type=std_logic lab=X}
C {lab_pin.sym} 540 640 2 0 {name=l_MSXP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MSXN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 770 2 0 {name=l_MSXN_D sig_type=std_logic lab=SXN}
C {lab_pin.sym} 500 800 0 0 {name=l_MSXN_G sig_type=std_logic lab=PH4}
C {lab_pin.sym} 540 830 2 0 {name=l_MSXN_S sig_type=std_logic lab=X}
C {lab_pin.sym} 540 800 2 0 {name=l_MSXN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MRAP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 2 0 {name=l_MRAP_D sig_type=std_logic lab=SP}
C {lab_pin.sym} 500 960 0 0 {name=l_MRAP_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 540 990 2 0 {name=l_MRAP_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 960 2 0 {name=l_MRAP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MRAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1090 2 0 {name=l_MRAN_D sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 1120 0 0 {name=l_MRAN_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 540 1150 2 0 {name=l_MRAN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1120 2 0 {name=l_MRAN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=MRXP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1250 2 0 {name=l_MRXP_D sig_type=std_logic lab=SXP}
C {lab_pin.sym} 500 1280 0 0 {name=l_MRXP_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 540 1310 2 0 {name=l_MRXP_S sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 1280 2 0 {name=l_MRXP_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MRXN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1410 2 0 {name=l_MRXN_D sig_type=std_logic lab=SXN}
C {lab_pin.sym} 500 1440 0 0 {name=l_MRXN_G sig_type=std_logic lab=PH3}
C {lab_pin.sym} 540 1470 2 0 {name=l_MRXN_S sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 540 1440 2 0 {name=l_MRXN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MPMHN
l=0.13u
w=6.62u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 2 0 {name=l_MPMHN_D sig_type=std_logic lab=PM}
C {lab_pin.sym} 760 0 0 0 {name=l_MPMHN_G sig_type=std_logic lab=PMT}
C {lab_pin.sym} 800 30 2 0 {name=l_MPMHN_S sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 0 2 0 {name=l_MPMHN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=MPMHP
l=0.13u
w=13.24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 130 2 0 {name=l_MPMHP_S sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 160 0 0 {name=l_MPMHP_G sig_type=std_logic lab=PMTB}
C {lab_pin.sym} 800 190 2 0 {name=l_MPMHP_D sig_type=std_logic lab=PM}
C {lab_pin.sym} 800 160 2 0 {name=l_MPMHP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MPMLN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 290 2 0 {name=l_MPMLN_D sig_type=std_logic lab=PM}
C {lab_pin.sym} 760 320 0 0 {name=l_MPMLN_G sig_type=std_logic lab=PMTB}
C {lab_pin.sym} 800 350 2 0 {name=l_MPMLN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 320 2 0 {name=l_MPMLN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MKHN
l=0.13u
w=10.32u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 450 2 0 {name=l_MKHN_D sig_type=std_logic lab=K}
C {lab_pin.sym} 760 480 0 0 {name=l_MKHN_G sig_type=std_logic lab=KH}
C {lab_pin.sym} 800 510 2 0 {name=l_MKHN_S sig_type=std_logic lab=VREF}
C {lab_pin.sym} 800 480 2 0 {name=l_MKHN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=MKHP
l=0.13u
w=20.64u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 610 2 0 {name=l_MKHP_S sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 640 0 0 {name=l_MKHP_G sig_type=std_logic lab=KHB}
C {lab_pin.sym} 800 670 2 0 {name=l_MKHP_D sig_type=std_logic lab=K}
C {lab_pin.sym} 800 640 2 0 {name=l_MKHP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MKLN
l=0.13u
w=0.49u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 770 2 0 {name=l_MKLN_D sig_type=std_logic lab=K}
C {lab_pin.sym} 760 800 0 0 {name=l_MKLN_G sig_type=std_logic lab=PMT}
C {lab_pin.sym} 800 830 2 0 {name=l_MKLN_S sig_type=std_logic lab=VK2}
C {lab_pin.sym} 800 800 2 0 {name=l_MKLN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=CSP
model=cap_cmim
w=5.72u
l=5.72u
m=4
spiceprefix=X
}
C {lab_pin.sym} 780 930 2 0 {name=l_CSP_C0 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 990 2 0 {name=l_CSP_C1 sig_type=std_logic lab=SXP}
C {sg13g2_pr/cap_cmim.sym} 780 1120 0 0 {name=CSN
model=cap_cmim
w=5.72u
l=5.72u
m=4
spiceprefix=X
}
C {lab_pin.sym} 780 1090 2 0 {name=l_CSN_C0 sig_type=std_logic lab=SN}
C {lab_pin.sym} 780 1150 2 0 {name=l_CSN_C1 sig_type=std_logic lab=SXN}
C {sg13g2_pr/cap_cmim.sym} 780 1280 0 0 {name=CF
model=cap_cmim
w=5.72u
l=5.72u
m=2
spiceprefix=X
}
C {lab_pin.sym} 780 1250 2 0 {name=l_CF_C0 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 1310 2 0 {name=l_CF_C1 sig_type=std_logic lab=FR}
C {sg13g2_pr/cap_cmim.sym} 780 1440 0 0 {name=CC
model=cap_cmim
w=5.72u
l=5.72u
m=4
spiceprefix=X
}
C {lab_pin.sym} 780 1410 2 0 {name=l_CC_C0 sig_type=std_logic lab=VK2}
C {lab_pin.sym} 780 1470 2 0 {name=l_CC_C1 sig_type=std_logic lab=D2}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 90 0 0 {name=p4 lab=PD}
C {ipin.sym} -300 120 0 0 {name=p5 lab=PMT}
C {ipin.sym} -300 150 0 0 {name=p6 lab=PMTB}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PH3}
C {ipin.sym} -300 210 0 0 {name=p8 lab=PH4}
C {ipin.sym} -300 240 0 0 {name=p9 lab=WAKE}
C {ipin.sym} -300 270 0 0 {name=p10 lab=WAKEB}
C {iopin.sym} -300 300 0 0 {name=p11 lab=AP}
C {iopin.sym} -300 330 0 0 {name=p12 lab=AN}
C {ipin.sym} -300 360 0 0 {name=p13 lab=VCMI}
C {opin.sym} -300 390 0 0 {name=p14 lab=PM}
C {opin.sym} -300 420 0 0 {name=p15 lab=K}
