* estimate: 0.1 fF/um of Metal1/Metal2, inputs 30 um from the ring pair, outputs 40 um across a 30 x 20 um cell
.subckt wl_obuf INP INN OUTP OUTN VSS
CINP INP VSS 3f
CINN INN VSS 3f
COUTP OUTP VSS 4f
COUTN OUTN VSS 4f
.ends
