* ---------------------------------------------------------------------------
* local.lib     two stand-ins whose local cards share one name
* ---------------------------------------------------------------------------

.subckt sg13_hv_nmos d g s b
.model local_psp psp103va type = +1
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.6 VSB_MAX = 1.6
Nsg13_hv_nmos d g s b local_psp
.ends

.subckt sg13_hv_pmos d g s b
.model local_psp psp103va type = -1
+ VGS_MAX = 3.0 VGD_MAX = 3.0 VGB_MAX = 3.0
+ VDS_MAX = 3.0 VDB_MAX = 1.9 VSB_MAX = 1.6
Nsg13_hv_pmos d g s b local_psp
.ends
