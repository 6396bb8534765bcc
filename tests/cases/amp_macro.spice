* Linear stand-in for ossa_amp: two poles, ideal input capacitance, outputs
* biased at VOCM through Ro. Ports as ossa_amp.
.subckt ossa_amp VDD VSS INP INN OUTP OUTN VOCM VCMFB PD PH3 PH3B PH4 PH4B
.param gm=400u ro=1meg co=0.2p cin=300f rp=1k cp=3.18p
Cinp INP VSS {cin}
Cinn INN VSS {cin}
Ed d VSS INP INN 1
Rp d m {rp}
Cp m VSS {cp}
Gp VOCM OUTP m VSS {gm}
Gn OUTN VOCM m VSS {gm}
Rop OUTP VOCM {ro}
Ron OUTN VOCM {ro}
Cop OUTP VSS {co}
Con OUTN VSS {co}
Rcm VCMFB VSS 1g
.ends
