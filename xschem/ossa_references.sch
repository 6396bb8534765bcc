v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ossa_references: written by lodica top draw (make draw-top) from lodica/top.tcl and designs/ossa.tcl} -300 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPHDR
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l_MPHDR_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MPHDR_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 2 0 {name=l_MPHDR_D sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 20 0 2 0 {name=l_MPHDR_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=RT
w=0.5u
l=843u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 130 2 0 {name=l_RT_P sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 0 190 2 0 {name=l_RT_M sig_type=std_logic lab=VOCM}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RM
w=0.5u
l=518.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 290 2 0 {name=l_RM_P sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 0 350 2 0 {name=l_RM_M sig_type=std_logic lab=VCMI}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RB
w=0.5u
l=194.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 2 0 {name=l_RB_P sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 510 2 0 {name=l_RB_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CVOCM
model=cap_cmim
w=5.72u
l=5.72u
m=21
spiceprefix=X
}
C {lab_pin.sym} 0 610 2 0 {name=l_CVOCM_C0 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 0 670 2 0 {name=l_CVOCM_C1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CVCMI
model=cap_cmim
w=5.72u
l=5.72u
m=46
spiceprefix=X
}
C {lab_pin.sym} 0 770 2 0 {name=l_CVCMI_C0 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 830 2 0 {name=l_CVCMI_C1 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=PD}
C {opin.sym} -300 90 0 0 {name=p4 lab=VOCM}
C {opin.sym} -300 120 0 0 {name=p5 lab=VCMI}
