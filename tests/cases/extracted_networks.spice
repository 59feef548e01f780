* extracted networks for the model bench's wiring reader: net1 with its wiring, the rest bare
.subckt net1 vinp vinn y1p y1n y2p y2n y3p y3n gp1 gn1 d0 d1 d2 d3 d4 en10 en10b vss
C0 gp1 vss 12f
C1 gn1 vss 10f
C2 gp1 y2p 0.5f
C3 k1p vss 3f
C4 vss k1n 1e-15
C5 l1p vss 40f
.ends
.subckt net2 gp2 gn2 vss
C0 y2p vss 7f
.ends
.subckt net3 gp3 gn3 vss
C0 y3p vss 7f
.ends
.subckt net4 gp4 gn4 vss
C0 y4p vss 7f
.ends
.subckt net5 gp5 gn5 vss
C0 y5p vss 7f
.ends
