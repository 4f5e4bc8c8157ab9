* 0.1 fF per um of route inside a cpi of about 60 um by 40 um
.subckt wl_cpi UP UPB DN DNB HOLD PRESET1 PRESET0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VTL VMID VTH VINT VSS
C1 UP VSS 2f
C2 UPB VSS 2f
C3 DN VSS 2f
C4 DNB VSS 2f
C5 HOLD VSS 3f
C6 PRESET1 VSS 3f
C7 PRESET0 VSS 3f
C8 TRIM3 VSS 4f
C9 TRIM2 VSS 4f
C10 TRIM1 VSS 4f
C11 TRIM0 VSS 4f
C12 IREF VSS 4f
C13 VTL VSS 3f
C14 VMID VSS 3f
C15 VTH VSS 3f
C16 VINT VSS 4f
.ends
