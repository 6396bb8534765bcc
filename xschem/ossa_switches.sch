v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ossa_switches: written by lodica top draw (make draw-top) from lodica/top.tcl and designs/ossa.tcl} -300 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l_MAPN_D sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 0 0 0 {name=l_MAPN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 30 2 0 {name=l_MAPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l_MAPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MANN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 2 0 {name=l_MANN_D sig_type=std_logic lab=AN}
C {lab_pin.sym} -20 160 0 0 {name=l_MANN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 190 2 0 {name=l_MANN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 2 0 {name=l_MANN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MBHPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=l_MBHPN_D sig_type=std_logic lab=HP}
C {lab_pin.sym} -20 320 0 0 {name=l_MBHPN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 350 2 0 {name=l_MBHPN_S sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 320 2 0 {name=l_MBHPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MBHNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=l_MBHNN_D sig_type=std_logic lab=HN}
C {lab_pin.sym} -20 480 0 0 {name=l_MBHNN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 510 2 0 {name=l_MBHNN_S sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 480 2 0 {name=l_MBHNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MBCPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 2 0 {name=l_MBCPN_D sig_type=std_logic lab=HP}
C {lab_pin.sym} -20 640 0 0 {name=l_MBCPN_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 670 2 0 {name=l_MBCPN_S sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 640 2 0 {name=l_MBCPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBCNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 2 0 {name=l_MBCNN_D sig_type=std_logic lab=HN}
C {lab_pin.sym} -20 800 0 0 {name=l_MBCNN_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 830 2 0 {name=l_MBCNN_S sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 20 800 2 0 {name=l_MBCNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCOPN
l=0.13u
w=1.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l_MCOPN_D sig_type=std_logic lab=IP}
C {lab_pin.sym} -20 960 0 0 {name=l_MCOPN_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 990 2 0 {name=l_MCOPN_S sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 960 2 0 {name=l_MCOPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MCOPP
l=0.13u
w=2.92u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 2 0 {name=l_MCOPP_S sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 1120 0 0 {name=l_MCOPP_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 1150 2 0 {name=l_MCOPP_D sig_type=std_logic lab=IP}
C {lab_pin.sym} 20 1120 2 0 {name=l_MCOPP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MCONN
l=0.13u
w=1.46u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 2 0 {name=l_MCONN_D sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 1280 0 0 {name=l_MCONN_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 20 1310 2 0 {name=l_MCONN_S sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1280 2 0 {name=l_MCONN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MCONP
l=0.13u
w=2.92u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 2 0 {name=l_MCONP_S sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1440 0 0 {name=l_MCONP_G sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 1470 2 0 {name=l_MCONP_D sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 1440 2 0 {name=l_MCONP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCRPN
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 2 0 {name=l_MCRPN_D sig_type=std_logic lab=IP}
C {lab_pin.sym} 240 0 0 0 {name=l_MCRPN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 280 30 2 0 {name=l_MCRPN_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 280 0 2 0 {name=l_MCRPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MCRPP
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 130 2 0 {name=l_MCRPP_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 240 160 0 0 {name=l_MCRPP_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 280 190 2 0 {name=l_MCRPP_D sig_type=std_logic lab=IP}
C {lab_pin.sym} 280 160 2 0 {name=l_MCRPP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MCRNN
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 290 2 0 {name=l_MCRNN_D sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 320 0 0 {name=l_MCRNN_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 280 350 2 0 {name=l_MCRNN_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 280 320 2 0 {name=l_MCRNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MCRNP
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 450 2 0 {name=l_MCRNP_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 240 480 0 0 {name=l_MCRNP_G sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 280 510 2 0 {name=l_MCRNP_D sig_type=std_logic lab=IN}
C {lab_pin.sym} 280 480 2 0 {name=l_MCRNP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MWPN
l=0.13u
w=1.04u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 610 2 0 {name=l_MWPN_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 240 640 0 0 {name=l_MWPN_G sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 280 670 2 0 {name=l_MWPN_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 280 640 2 0 {name=l_MWPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MWPP
l=0.13u
w=2.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 770 2 0 {name=l_MWPP_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 240 800 0 0 {name=l_MWPP_G sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 280 830 2 0 {name=l_MWPP_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 800 2 0 {name=l_MWPP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MWNN
l=0.13u
w=1.04u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 930 2 0 {name=l_MWNN_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 960 0 0 {name=l_MWNN_G sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 280 990 2 0 {name=l_MWNN_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 280 960 2 0 {name=l_MWNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=MWNP
l=0.13u
w=2.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1090 2 0 {name=l_MWNP_S sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 240 1120 0 0 {name=l_MWNP_G sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 280 1150 2 0 {name=l_MWNP_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 1120 2 0 {name=l_MWNP_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=MDAPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1250 2 0 {name=l_MDAPN_D sig_type=std_logic lab=AP}
C {lab_pin.sym} 240 1280 0 0 {name=l_MDAPN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 1310 2 0 {name=l_MDAPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1280 2 0 {name=l_MDAPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MDANN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1410 2 0 {name=l_MDANN_D sig_type=std_logic lab=AN}
C {lab_pin.sym} 240 1440 0 0 {name=l_MDANN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 280 1470 2 0 {name=l_MDANN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1440 2 0 {name=l_MDANN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MDBPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -30 2 0 {name=l_MDBPN_D sig_type=std_logic lab=BP}
C {lab_pin.sym} 500 0 0 0 {name=l_MDBPN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 30 2 0 {name=l_MDBPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 2 0 {name=l_MDBPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MDBNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 130 2 0 {name=l_MDBNN_D sig_type=std_logic lab=BN}
C {lab_pin.sym} 500 160 0 0 {name=l_MDBNN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 190 2 0 {name=l_MDBNN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 160 2 0 {name=l_MDBNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MDHPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 290 2 0 {name=l_MDHPN_D sig_type=std_logic lab=HP}
C {lab_pin.sym} 500 320 0 0 {name=l_MDHPN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 350 2 0 {name=l_MDHPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 320 2 0 {name=l_MDHPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MDHNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 450 2 0 {name=l_MDHNN_D sig_type=std_logic lab=HN}
C {lab_pin.sym} 500 480 0 0 {name=l_MDHNN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 510 2 0 {name=l_MDHNN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 480 2 0 {name=l_MDHNN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MDIPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 610 2 0 {name=l_MDIPN_D sig_type=std_logic lab=IP}
C {lab_pin.sym} 500 640 0 0 {name=l_MDIPN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 670 2 0 {name=l_MDIPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 640 2 0 {name=l_MDIPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MDINN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 770 2 0 {name=l_MDINN_D sig_type=std_logic lab=IN}
C {lab_pin.sym} 500 800 0 0 {name=l_MDINN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 830 2 0 {name=l_MDINN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 2 0 {name=l_MDINN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MDOPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 2 0 {name=l_MDOPN_D sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 960 0 0 {name=l_MDOPN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 990 2 0 {name=l_MDOPN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 960 2 0 {name=l_MDOPN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MDONN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1090 2 0 {name=l_MDONN_D sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 1120 0 0 {name=l_MDONN_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 1150 2 0 {name=l_MDONN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1120 2 0 {name=l_MDONN_B sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 90 0 0 {name=p4 lab=PH1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=PH1B}
C {ipin.sym} -300 150 0 0 {name=p6 lab=PH2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PH2B}
C {ipin.sym} -300 210 0 0 {name=p8 lab=WAKE}
C {ipin.sym} -300 240 0 0 {name=p9 lab=WAKEB}
C {iopin.sym} -300 270 0 0 {name=p10 lab=AP}
C {iopin.sym} -300 300 0 0 {name=p11 lab=AN}
C {iopin.sym} -300 330 0 0 {name=p12 lab=BP}
C {iopin.sym} -300 360 0 0 {name=p13 lab=BN}
C {iopin.sym} -300 390 0 0 {name=p14 lab=HP}
C {iopin.sym} -300 420 0 0 {name=p15 lab=HN}
C {iopin.sym} -300 450 0 0 {name=p16 lab=IP}
C {iopin.sym} -300 480 0 0 {name=p17 lab=IN}
C {iopin.sym} -300 510 0 0 {name=p18 lab=OUTP}
C {iopin.sym} -300 540 0 0 {name=p19 lab=OUTN}
C {ipin.sym} -300 570 0 0 {name=p20 lab=VOCM}
C {ipin.sym} -300 600 0 0 {name=p21 lab=VCMI}
