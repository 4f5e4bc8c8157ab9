* 0.1 fF per um of route, pfd about 30 um by 20 um, outputs routed about 80 um to both pumps
.subckt wl_pfd REF FB EN UP UPB DN DNB VSS
C1 REF VSS 3f
C2 FB VSS 3f
C3 EN VSS 2f
C4 UP VSS 8f
C5 UPB VSS 8f
C6 DN VSS 8f
C7 DNB VSS 8f
.ends
