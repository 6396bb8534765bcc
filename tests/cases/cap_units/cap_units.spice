** cap_units: one capacitor of two units and one of a single unit
.subckt cap_units A B C
*.iopin A
*.iopin B
*.iopin C
XC1 A B cap_cmim w=5.72u l=5.72u m=2
XC2 B C cap_cmim w=5.72u l=5.72u m=1
.ends
.end
