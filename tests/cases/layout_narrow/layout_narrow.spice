.subckt layout_narrow VDD VSS A Y Z
XM1 Y A VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XM2 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 Z Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM4 Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
.end
