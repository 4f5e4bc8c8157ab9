* estimated at 0.1 fF per um of Metal1/Metal2: about 100 um inside a 100 um by 80 um cell for each
* output, 150 um for the ladder taps that run its length, 50 um for EN
.subckt wl_bias NBIAS PBIAS IREF VTL VMID VTH EN VSS
cnbias NBIAS VSS 10f
cpbias PBIAS VSS 10f
ciref IREF VSS 10f
cvtl VTL VSS 15f
cvmid VMID VSS 15f
cvth VTH VSS 15f
cen EN VSS 5f
.ends
