* ---------------------------------------------------------------------------
* no_vdb.lib     HV NMOS stand-in whose card lacks VDB_MAX
* ---------------------------------------------------------------------------

.subckt sg13_hv_nmos d g s b
+ w=1u l=1u
Nsg13_hv_nmos d g s b standin_psp w=w l=l
.model standin_psp psp103va type = +1
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VSB_MAX = 1.6
.ends
