* estimated at 0.1 fF per um of Metal1/Metal2: vcn and vcp 30 um to the ring,
* vint, vprop, nbias and hold 20 um each across the converter
.subckt wl_vctl VINT VPROP NBIAS HOLD VCN VCP VSS
CVINT VINT VSS 2f
CVPROP VPROP VSS 2f
CNBIAS NBIAS VSS 2f
CHOLD HOLD VSS 2f
CVCN VCN VSS 3f
CVCP VCP VSS 3f
.ends
