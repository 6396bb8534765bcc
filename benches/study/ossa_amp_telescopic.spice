* Telescopic rival of ossa_amp for the amplifier study: NMOS input pair, B at
* 0.6 V, the same ports, SC-CMFB and constant-gm bias as the folded cascode
.subckt ossa_amp_telescopic VDD VSS INP INN OUTP OUTN VOCM VCMFB PD PH3 PH3B PH4 PH4B

* CORE
XMN0 TAIL NB1 VSS VSS sg13_lv_nmos w=76u l=2u ng=38 m=1
XMN1 D1 INP TAIL VSS sg13_lv_nmos w=12u l=1u ng=2 m=1
XMN2 D2 INN TAIL VSS sg13_lv_nmos w=12u l=1u ng=2 m=1
XMN3 OUTN VCN D1 VSS sg13_lv_nmos w=64u l=2u ng=8 m=1
XMN4 OUTP VCN D2 VSS sg13_lv_nmos w=64u l=2u ng=8 m=1
XMP3 OUTN VCP X1 VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XMP4 OUTP VCP X2 VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XMP5 X1 VCMFB VDDA VDD sg13_lv_pmos w=19u l=1u ng=19 m=1
XMP6 X2 VCMFB VDDA VDD sg13_lv_pmos w=19u l=1u ng=19 m=1

* CONSTANT-GM BIAS
XMP7 VBPB VBPB VDDA VDD sg13_lv_pmos w=1.5u l=1u ng=1 m=1
XMN6 VBPB NB1 RS VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XR1 RS VSS VSS rppd w=0.5u l=120u m=1 b=0
XMP8 NB1 VBPB VDDA VDD sg13_lv_pmos w=1.5u l=1u ng=1 m=1
XMN5 NB1 NB1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1

* CASCODE GATES AND CMFB REFERENCE
* VCN sits one input Vgs above TAIL, so it follows the input common mode
XMP10 VCN VBPB VDDA VDD sg13_lv_pmos w=1.5u l=1u ng=1 m=1
XMN7 VCN VCN TAIL VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1
XMN10 VCP NB1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMP11 VCP VCP VDDA VDD sg13_lv_pmos w=0.5u l=12u ng=1 m=1
XMN9 VBREF NB1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XMP12 VBREF VBREF VDDA VDD sg13_lv_pmos w=1u l=1u ng=1 m=1

* START-UP AND POWER-DOWN
XMP13 ST PD VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 m=1
XMN11 ST NB1 VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XMN12 VBPB ST NB1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMP14 VDDA PD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XMN14 NB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN15 VCN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* SC-CMFB
XC1 OUTP VCMFB cap_cmim w=5.72u l=5.72u m=2
XC2 OUTN VCMFB cap_cmim w=5.72u l=5.72u m=2
XC3 UP LP cap_cmim w=5.72u l=5.72u m=1
XC4 UN LN cap_cmim w=5.72u l=5.72u m=1
XMN20 UP PH3 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP20 UP PH3B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN21 LP PH3 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP21 LP PH3B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN22 UP PH4 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP22 UP PH4B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN23 LP PH4 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP23 LP PH4B VCMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN24 UN PH3 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP24 UN PH3B VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN25 LN PH3 VBREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP25 LN PH3B VBREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN26 UN PH4 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP26 UN PH4B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN27 LN PH4 VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP27 LN PH4B VCMFB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
