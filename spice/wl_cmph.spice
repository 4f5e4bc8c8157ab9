* estimated at 0.1 fF per um of Metal1/Metal2 for a cell of about 45 um by 35 um (two 16 um cap_cmim and two folded rppd):
* CK about 30 um to the pulse gates, INP and INN about 15 um to the rppd heads, OUT about 15 um to the cell edge
.subckt wl_cmph CK INP INN OUT VSS
c_ck CK VSS 3f
c_inp INP VSS 1.5f
c_inn INN VSS 1.5f
c_out OUT VSS 1.5f
.ends
