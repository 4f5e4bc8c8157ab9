* 0.1 fF per um of route inside a cpp of about 95 um by 60 um
.subckt wl_cpp UP UPB DN DNB FUP FDN TRIM3 TRIM2 TRIM1 TRIM0 IREF VPROP VSS
C1 UP VSS 3f
C2 UPB VSS 3f
C3 DN VSS 3f
C4 DNB VSS 3f
C5 FUP VSS 4f
C6 FDN VSS 4f
C7 TRIM3 VSS 6f
C8 TRIM2 VSS 6f
C9 TRIM1 VSS 6f
C10 TRIM0 VSS 6f
C11 IREF VSS 6f
C12 VPROP VSS 6f
.ends
