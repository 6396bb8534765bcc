v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ossa: written by lodica top draw (make draw-top) from lodica/top.tcl and designs/ossa.tcl} -300 -200 0 0 0.4 0.4 {}
C {ossa_clkgen.sym} 160 0 0 0 {name=XCLK}
C {lab_pin.sym} 60 0 0 0 {name=l_XCLK_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 20 0 0 {name=l_XCLK_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 40 0 0 {name=l_XCLK_2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 60 0 0 {name=l_XCLK_3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 80 0 0 {name=l_XCLK_4 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 60 100 0 0 {name=l_XCLK_5 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 60 120 0 0 {name=l_XCLK_6 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 60 140 0 0 {name=l_XCLK_7 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 60 160 0 0 {name=l_XCLK_8 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 260 0 2 0 {name=l_XCLK_9 sig_type=std_logic lab=PH3B}
C {lab_pin.sym} 260 20 2 0 {name=l_XCLK_10 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 260 40 2 0 {name=l_XCLK_11 sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 260 60 2 0 {name=l_XCLK_12 sig_type=std_logic lab=PMT}
C {lab_pin.sym} 260 80 2 0 {name=l_XCLK_13 sig_type=std_logic lab=PMTB}
C {lab_pin.sym} 260 100 2 0 {name=l_XCLK_14 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 260 120 2 0 {name=l_XCLK_15 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 260 140 2 0 {name=l_XCLK_16 sig_type=std_logic lab=STROBE}
C {ossa_references.sym} 160 320 0 0 {name=XREF}
C {lab_pin.sym} 60 320 0 0 {name=l_XREF_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 340 0 0 {name=l_XREF_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 360 0 0 {name=l_XREF_2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 260 320 2 0 {name=l_XREF_3 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 260 340 2 0 {name=l_XREF_4 sig_type=std_logic lab=VCMI}
C {ossa_amp.sym} 160 480 0 0 {name=XAMP}
C {lab_pin.sym} 60 480 0 0 {name=l_XAMP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 500 0 0 {name=l_XAMP_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 520 0 0 {name=l_XAMP_2 sig_type=std_logic lab=BP}
C {lab_pin.sym} 60 540 0 0 {name=l_XAMP_3 sig_type=std_logic lab=BN}
C {lab_pin.sym} 60 560 0 0 {name=l_XAMP_4 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 580 0 0 {name=l_XAMP_5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 60 600 0 0 {name=l_XAMP_6 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 260 480 2 0 {name=l_XAMP_7 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 260 500 2 0 {name=l_XAMP_8 sig_type=std_logic lab=PD}
C {lab_pin.sym} 260 520 2 0 {name=l_XAMP_9 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 260 540 2 0 {name=l_XAMP_10 sig_type=std_logic lab=PH4B}
C {lab_pin.sym} 260 560 2 0 {name=l_XAMP_11 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 260 580 2 0 {name=l_XAMP_12 sig_type=std_logic lab=PH3B}
C {ossa_switches.sym} 160 800 0 0 {name=XSW}
C {lab_pin.sym} 60 800 0 0 {name=l_XSW_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 820 0 0 {name=l_XSW_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 840 0 0 {name=l_XSW_2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 860 0 0 {name=l_XSW_3 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 60 880 0 0 {name=l_XSW_4 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 60 900 0 0 {name=l_XSW_5 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 60 920 0 0 {name=l_XSW_6 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 60 940 0 0 {name=l_XSW_7 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 60 960 0 0 {name=l_XSW_8 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 60 980 0 0 {name=l_XSW_9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 60 1000 0 0 {name=l_XSW_10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 800 2 0 {name=l_XSW_11 sig_type=std_logic lab=BP}
C {lab_pin.sym} 260 820 2 0 {name=l_XSW_12 sig_type=std_logic lab=BN}
C {lab_pin.sym} 260 840 2 0 {name=l_XSW_13 sig_type=std_logic lab=HP}
C {lab_pin.sym} 260 860 2 0 {name=l_XSW_14 sig_type=std_logic lab=HN}
C {lab_pin.sym} 260 880 2 0 {name=l_XSW_15 sig_type=std_logic lab=IP}
C {lab_pin.sym} 260 900 2 0 {name=l_XSW_16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 920 2 0 {name=l_XSW_17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 260 940 2 0 {name=l_XSW_18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 260 960 2 0 {name=l_XSW_19 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 260 980 2 0 {name=l_XSW_20 sig_type=std_logic lab=VCMI}
C {ossa_loop.sym} 160 1120 0 0 {name=XLP}
C {lab_pin.sym} 60 1120 0 0 {name=l_XLP_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 1140 0 0 {name=l_XLP_1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1160 0 0 {name=l_XLP_2 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 60 1180 0 0 {name=l_XLP_3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 1200 0 0 {name=l_XLP_4 sig_type=std_logic lab=PMT}
C {lab_pin.sym} 60 1220 0 0 {name=l_XLP_5 sig_type=std_logic lab=PMTB}
C {lab_pin.sym} 60 1240 0 0 {name=l_XLP_6 sig_type=std_logic lab=PH3}
C {lab_pin.sym} 60 1260 0 0 {name=l_XLP_7 sig_type=std_logic lab=PH4}
C {lab_pin.sym} 260 1120 2 0 {name=l_XLP_8 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 260 1140 2 0 {name=l_XLP_9 sig_type=std_logic lab=WAKEB}
C {lab_pin.sym} 260 1160 2 0 {name=l_XLP_10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 260 1180 2 0 {name=l_XLP_11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 1200 2 0 {name=l_XLP_12 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 260 1220 2 0 {name=l_XLP_13 sig_type=std_logic lab=PM}
C {lab_pin.sym} 260 1240 2 0 {name=l_XLP_14 sig_type=std_logic lab=K}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CCP
model=cap_cmim
w=5.72u
l=5.72u
m=98
spiceprefix=X
}
C {lab_pin.sym} 0 1410 2 0 {name=l_CCP_C0 sig_type=std_logic lab=BP}
C {lab_pin.sym} 0 1470 2 0 {name=l_CCP_C1 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CCN
model=cap_cmim
w=5.72u
l=5.72u
m=98
spiceprefix=X
}
C {lab_pin.sym} 520 -30 2 0 {name=l_CCN_C0 sig_type=std_logic lab=BN}
C {lab_pin.sym} 520 30 2 0 {name=l_CCN_C1 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=CHP
model=cap_cmim
w=5.72u
l=5.72u
m=8
spiceprefix=X
}
C {lab_pin.sym} 520 130 2 0 {name=l_CHP_C0 sig_type=std_logic lab=HP}
C {lab_pin.sym} 520 190 2 0 {name=l_CHP_C1 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CHN
model=cap_cmim
w=5.72u
l=5.72u
m=8
spiceprefix=X
}
C {lab_pin.sym} 520 290 2 0 {name=l_CHN_C0 sig_type=std_logic lab=HN}
C {lab_pin.sym} 520 350 2 0 {name=l_CHN_C1 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CIP
model=cap_cmim
w=5.72u
l=5.72u
m=3
spiceprefix=X
}
C {lab_pin.sym} 520 450 2 0 {name=l_CIP_C0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 510 2 0 {name=l_CIP_C1 sig_type=std_logic lab=IP}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CIN
model=cap_cmim
w=5.72u
l=5.72u
m=3
spiceprefix=X
}
C {lab_pin.sym} 520 610 2 0 {name=l_CIN_C0 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 670 2 0 {name=l_CIN_C1 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 520 800 0 0 {name=CKP
model=cap_cmim
w=5.72u
l=5.72u
m=27
spiceprefix=X
}
C {lab_pin.sym} 520 770 2 0 {name=l_CKP_C0 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 830 2 0 {name=l_CKP_C1 sig_type=std_logic lab=K}
C {sg13g2_pr/cap_cmim.sym} 520 960 0 0 {name=CKN
model=cap_cmim
w=5.72u
l=5.72u
m=27
spiceprefix=X
}
C {lab_pin.sym} 520 930 2 0 {name=l_CKN_C0 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 990 2 0 {name=l_CKN_C1 sig_type=std_logic lab=K}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 90 0 0 {name=p4 lab=CLK}
C {ipin.sym} -300 120 0 0 {name=p5 lab=PD}
C {iopin.sym} -300 150 0 0 {name=p6 lab=INP}
C {iopin.sym} -300 180 0 0 {name=p7 lab=INN}
C {opin.sym} -300 210 0 0 {name=p8 lab=PM}
C {opin.sym} -300 240 0 0 {name=p9 lab=OUTP}
C {opin.sym} -300 270 0 0 {name=p10 lab=OUTN}
C {opin.sym} -300 300 0 0 {name=p11 lab=STROBE}
