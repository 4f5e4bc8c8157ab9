* estimated at 0.1 fF per um of Metal1/Metal2: each phase 40 um (stage pitch 12 um, the
* next stage and the tap to d2s or obuf), vcn and vcp 80 um along the four stages, band bits 30 um
.subckt wl_ring P0 P1 P2 P3 N0 N1 N2 N3 VCN VCP BAND2 BAND1 BAND0 VSS
CP0 P0 VSS 4f
CP1 P1 VSS 4f
CP2 P2 VSS 4f
CP3 P3 VSS 4f
CN0 N0 VSS 4f
CN1 N1 VSS 4f
CN2 N2 VSS 4f
CN3 N3 VSS 4f
CVCN VCN VSS 8f
CVCP VCP VSS 8f
CB2 BAND2 VSS 3f
CB1 BAND1 VSS 3f
CB0 BAND0 VSS 3f
.ends
