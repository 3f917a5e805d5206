* ---------------------------------------------------------------------------
* vdb_18.lib     HV NMOS stand-in with a global card, VDB_MAX of 1.8 V
* ---------------------------------------------------------------------------

.model standin_psp psp103va type = +1
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.8 VSB_MAX = 1.6

.subckt sg13_hv_nmos d g s b
+ w=1u l=1u
Nsg13_hv_nmos d g s b standin_psp w=w l=l
.ends
