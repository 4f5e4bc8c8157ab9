* 0.1 fF per um of route inside a cpp of about 70 um by 40 um
.subckt wl_cpp UP UPB DN DNB FUP FDN TRIM3 TRIM2 TRIM1 TRIM0 IREF VPROP VSS
C1 UP VSS 2f
C2 UPB VSS 2f
C3 DN VSS 2f
C4 DNB VSS 2f
C5 FUP VSS 3f
C6 FDN VSS 3f
C7 TRIM3 VSS 4f
C8 TRIM2 VSS 4f
C9 TRIM1 VSS 4f
C10 TRIM0 VSS 4f
C11 IREF VSS 4f
C12 VPROP VSS 4f
.ends
